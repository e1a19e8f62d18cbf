# garc_cnt8_csel.lef : LEF abstract of the tiled counter garc_cnt8_csel
# Generated from its tiler description by: python3 -m garc.tiler build garc_cnt8_csel

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_cnt8_csel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN garc_cnt8_csel 0 0 ;
  SIZE 180.48 BY 3.78 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.895 0.74 160.225 0.94 ;
    END
  END CK
  PIN RST_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.695 0.32 165.025 0.52 ;
    END
  END RST_N
  PIN Q[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.295 1.16 22.945 1.36 ;
    END
  END Q[0]
  PIN Q[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.895 1.16 44.545 1.36 ;
    END
  END Q[1]
  PIN Q[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.495 1.16 66.145 1.36 ;
    END
  END Q[2]
  PIN Q[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.095 1.16 87.745 1.36 ;
    END
  END Q[3]
  PIN Q[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 109.535 1.16 113.185 1.36 ;
    END
  END Q[4]
  PIN Q[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 131.135 1.16 134.785 1.36 ;
    END
  END Q[5]
  PIN Q[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 152.735 1.16 156.385 1.36 ;
    END
  END Q[6]
  PIN Q[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 174.335 1.16 177.985 1.36 ;
    END
  END Q[7]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 180.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 180.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0.22 180.48 3.56 ;
    LAYER Metal2 ;
      RECT 1.1 2.37 1.3 3.09 ;
      RECT 2.54 0.695 2.74 2.665 ;
      RECT 3.02 2.375 3.22 3.505 ;
      RECT 4.94 0.695 5.14 1.825 ;
      RECT 9.74 0.275 9.94 1.825 ;
      RECT 17.9 1.53 18.1 2.25 ;
      RECT 19.34 1.11 19.54 1.83 ;
      RECT 19.82 1.53 20.02 2.25 ;
      RECT 20.3 1.955 20.5 3.085 ;
      RECT 21.74 1.955 21.94 3.505 ;
      RECT 22.7 1.115 22.9 2.245 ;
      RECT 23.18 2.79 23.38 3.51 ;
      RECT 26.54 0.695 26.74 1.825 ;
      RECT 31.34 0.275 31.54 1.825 ;
      RECT 39.5 1.53 39.7 2.25 ;
      RECT 40.94 1.11 41.14 1.83 ;
      RECT 41.42 1.53 41.62 2.25 ;
      RECT 41.9 1.955 42.1 3.085 ;
      RECT 43.34 1.955 43.54 3.505 ;
      RECT 44.3 1.115 44.5 2.245 ;
      RECT 44.78 2.79 44.98 3.51 ;
      RECT 48.14 0.695 48.34 1.825 ;
      RECT 52.94 0.275 53.14 1.825 ;
      RECT 61.1 1.53 61.3 2.25 ;
      RECT 62.54 1.11 62.74 1.83 ;
      RECT 63.02 1.53 63.22 2.25 ;
      RECT 63.5 1.955 63.7 3.085 ;
      RECT 64.94 1.955 65.14 3.505 ;
      RECT 65.9 1.115 66.1 2.245 ;
      RECT 66.38 2.79 66.58 3.51 ;
      RECT 69.74 0.695 69.94 1.825 ;
      RECT 74.54 0.275 74.74 1.825 ;
      RECT 82.7 1.53 82.9 2.25 ;
      RECT 84.14 1.11 84.34 1.83 ;
      RECT 84.62 1.53 84.82 2.25 ;
      RECT 85.1 1.955 85.3 3.085 ;
      RECT 86.54 1.955 86.74 3.505 ;
      RECT 87.5 1.115 87.7 2.245 ;
      RECT 87.98 2.79 88.18 3.51 ;
      RECT 88.94 1.535 89.14 3.085 ;
      RECT 89.9 1.535 90.1 2.665 ;
      RECT 90.38 1.535 90.58 3.505 ;
      RECT 91.82 1.535 92.02 3.085 ;
      RECT 93.26 2.375 93.46 3.505 ;
      RECT 95.18 0.695 95.38 1.825 ;
      RECT 99.98 0.275 100.18 1.825 ;
      RECT 108.14 1.53 108.34 2.25 ;
      RECT 109.58 1.11 109.78 1.83 ;
      RECT 110.06 1.53 110.26 2.25 ;
      RECT 110.54 1.955 110.74 3.085 ;
      RECT 111.98 1.955 112.18 3.505 ;
      RECT 112.94 1.115 113.14 2.245 ;
      RECT 113.42 2.79 113.62 3.51 ;
      RECT 116.78 0.695 116.98 1.825 ;
      RECT 121.58 0.275 121.78 1.825 ;
      RECT 129.74 1.53 129.94 2.25 ;
      RECT 131.18 1.11 131.38 1.83 ;
      RECT 131.66 1.53 131.86 2.25 ;
      RECT 132.14 1.955 132.34 3.085 ;
      RECT 133.58 1.955 133.78 3.505 ;
      RECT 134.54 1.115 134.74 2.245 ;
      RECT 135.02 2.79 135.22 3.51 ;
      RECT 138.38 0.695 138.58 1.825 ;
      RECT 143.18 0.275 143.38 1.825 ;
      RECT 151.34 1.53 151.54 2.25 ;
      RECT 152.78 1.11 152.98 1.83 ;
      RECT 153.26 1.53 153.46 2.25 ;
      RECT 153.74 1.955 153.94 3.085 ;
      RECT 155.18 1.955 155.38 3.505 ;
      RECT 156.14 1.115 156.34 2.245 ;
      RECT 156.62 2.79 156.82 3.51 ;
      RECT 159.98 0.695 160.18 1.825 ;
      RECT 164.78 0.275 164.98 1.825 ;
      RECT 172.94 1.53 173.14 2.25 ;
      RECT 174.38 1.11 174.58 1.83 ;
      RECT 174.86 1.53 175.06 2.25 ;
      RECT 175.34 1.955 175.54 3.085 ;
      RECT 176.78 1.955 176.98 3.505 ;
      RECT 177.74 1.115 177.94 2.245 ;
    LAYER Metal3 ;
      RECT 17.855 2 20.065 2.2 ;
      RECT 39.455 2 41.665 2.2 ;
      RECT 61.055 2 63.265 2.2 ;
      RECT 82.655 2 84.865 2.2 ;
      RECT 108.095 2 110.305 2.2 ;
      RECT 129.695 2 131.905 2.2 ;
      RECT 151.295 2 153.505 2.2 ;
      RECT 172.895 2 175.105 2.2 ;
      RECT 2.495 2.42 90.145 2.62 ;
      RECT 1.055 2.84 89.185 3.04 ;
      RECT 91.775 2.84 175.585 3.04 ;
      RECT 2.975 3.26 21.985 3.46 ;
      RECT 23.135 3.26 43.585 3.46 ;
      RECT 44.735 3.26 65.185 3.46 ;
      RECT 66.335 3.26 86.785 3.46 ;
      RECT 87.935 3.26 90.625 3.46 ;
      RECT 93.215 3.26 112.225 3.46 ;
      RECT 113.375 3.26 133.825 3.46 ;
      RECT 134.975 3.26 155.425 3.46 ;
      RECT 156.575 3.26 177.025 3.46 ;
  END
END garc_cnt8_csel

END LIBRARY
