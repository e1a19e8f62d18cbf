# garc_cnt16_csel.lef : LEF abstract of the tiled counter garc_cnt16_csel
# Generated from its tiler description by: python3 -m garc.tiler build garc_cnt16_csel

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_cnt16_csel
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN garc_cnt16_csel 0 0 ;
  SIZE 360.96 BY 3.78 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.895 0.74 340.705 0.94 ;
    END
  END CK
  PIN RST_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.695 0.32 345.505 0.52 ;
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
  PIN Q[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 199.775 1.16 203.425 1.36 ;
    END
  END Q[8]
  PIN Q[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 221.375 1.16 225.025 1.36 ;
    END
  END Q[9]
  PIN Q[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 242.975 1.16 246.625 1.36 ;
    END
  END Q[10]
  PIN Q[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 264.575 1.16 268.225 1.36 ;
    END
  END Q[11]
  PIN Q[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 290.015 1.16 293.665 1.36 ;
    END
  END Q[12]
  PIN Q[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 311.615 1.16 315.265 1.36 ;
    END
  END Q[13]
  PIN Q[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 333.215 1.16 336.865 1.36 ;
    END
  END Q[14]
  PIN Q[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 354.815 1.16 358.465 1.36 ;
    END
  END Q[15]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 360.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 360.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0.22 360.96 3.56 ;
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
      RECT 92.78 0.695 92.98 2.665 ;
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
      RECT 178.22 2.79 178.42 3.51 ;
      RECT 179.18 1.535 179.38 3.085 ;
      RECT 180.14 1.535 180.34 2.665 ;
      RECT 180.62 1.535 180.82 3.505 ;
      RECT 182.06 1.535 182.26 3.085 ;
      RECT 183.02 0.695 183.22 2.665 ;
      RECT 183.5 2.375 183.7 3.505 ;
      RECT 185.42 0.695 185.62 1.825 ;
      RECT 190.22 0.275 190.42 1.825 ;
      RECT 198.38 1.53 198.58 2.25 ;
      RECT 199.82 1.11 200.02 1.83 ;
      RECT 200.3 1.53 200.5 2.25 ;
      RECT 200.78 1.955 200.98 3.085 ;
      RECT 202.22 1.955 202.42 3.505 ;
      RECT 203.18 1.115 203.38 2.245 ;
      RECT 203.66 2.79 203.86 3.51 ;
      RECT 207.02 0.695 207.22 1.825 ;
      RECT 211.82 0.275 212.02 1.825 ;
      RECT 219.98 1.53 220.18 2.25 ;
      RECT 221.42 1.11 221.62 1.83 ;
      RECT 221.9 1.53 222.1 2.25 ;
      RECT 222.38 1.955 222.58 3.085 ;
      RECT 223.82 1.955 224.02 3.505 ;
      RECT 224.78 1.115 224.98 2.245 ;
      RECT 225.26 2.79 225.46 3.51 ;
      RECT 228.62 0.695 228.82 1.825 ;
      RECT 233.42 0.275 233.62 1.825 ;
      RECT 241.58 1.53 241.78 2.25 ;
      RECT 243.02 1.11 243.22 1.83 ;
      RECT 243.5 1.53 243.7 2.25 ;
      RECT 243.98 1.955 244.18 3.085 ;
      RECT 245.42 1.955 245.62 3.505 ;
      RECT 246.38 1.115 246.58 2.245 ;
      RECT 246.86 2.79 247.06 3.51 ;
      RECT 250.22 0.695 250.42 1.825 ;
      RECT 255.02 0.275 255.22 1.825 ;
      RECT 263.18 1.53 263.38 2.25 ;
      RECT 264.62 1.11 264.82 1.83 ;
      RECT 265.1 1.53 265.3 2.25 ;
      RECT 265.58 1.955 265.78 3.085 ;
      RECT 267.02 1.955 267.22 3.505 ;
      RECT 267.98 1.115 268.18 2.245 ;
      RECT 268.46 2.79 268.66 3.51 ;
      RECT 269.42 1.535 269.62 3.085 ;
      RECT 270.38 1.535 270.58 2.665 ;
      RECT 270.86 1.535 271.06 3.505 ;
      RECT 272.3 1.535 272.5 3.085 ;
      RECT 273.74 2.375 273.94 3.505 ;
      RECT 275.66 0.695 275.86 1.825 ;
      RECT 280.46 0.275 280.66 1.825 ;
      RECT 288.62 1.53 288.82 2.25 ;
      RECT 290.06 1.11 290.26 1.83 ;
      RECT 290.54 1.53 290.74 2.25 ;
      RECT 291.02 1.955 291.22 3.085 ;
      RECT 292.46 1.955 292.66 3.505 ;
      RECT 293.42 1.115 293.62 2.245 ;
      RECT 293.9 2.79 294.1 3.51 ;
      RECT 297.26 0.695 297.46 1.825 ;
      RECT 302.06 0.275 302.26 1.825 ;
      RECT 310.22 1.53 310.42 2.25 ;
      RECT 311.66 1.11 311.86 1.83 ;
      RECT 312.14 1.53 312.34 2.25 ;
      RECT 312.62 1.955 312.82 3.085 ;
      RECT 314.06 1.955 314.26 3.505 ;
      RECT 315.02 1.115 315.22 2.245 ;
      RECT 315.5 2.79 315.7 3.51 ;
      RECT 318.86 0.695 319.06 1.825 ;
      RECT 323.66 0.275 323.86 1.825 ;
      RECT 331.82 1.53 332.02 2.25 ;
      RECT 333.26 1.11 333.46 1.83 ;
      RECT 333.74 1.53 333.94 2.25 ;
      RECT 334.22 1.955 334.42 3.085 ;
      RECT 335.66 1.955 335.86 3.505 ;
      RECT 336.62 1.115 336.82 2.245 ;
      RECT 337.1 2.79 337.3 3.51 ;
      RECT 340.46 0.695 340.66 1.825 ;
      RECT 345.26 0.275 345.46 1.825 ;
      RECT 353.42 1.53 353.62 2.25 ;
      RECT 354.86 1.11 355.06 1.83 ;
      RECT 355.34 1.53 355.54 2.25 ;
      RECT 355.82 1.955 356.02 3.085 ;
      RECT 357.26 1.955 357.46 3.505 ;
      RECT 358.22 1.115 358.42 2.245 ;
    LAYER Metal3 ;
      RECT 17.855 2 20.065 2.2 ;
      RECT 39.455 2 41.665 2.2 ;
      RECT 61.055 2 63.265 2.2 ;
      RECT 82.655 2 84.865 2.2 ;
      RECT 108.095 2 110.305 2.2 ;
      RECT 129.695 2 131.905 2.2 ;
      RECT 151.295 2 153.505 2.2 ;
      RECT 172.895 2 175.105 2.2 ;
      RECT 198.335 2 200.545 2.2 ;
      RECT 219.935 2 222.145 2.2 ;
      RECT 241.535 2 243.745 2.2 ;
      RECT 263.135 2 265.345 2.2 ;
      RECT 288.575 2 290.785 2.2 ;
      RECT 310.175 2 312.385 2.2 ;
      RECT 331.775 2 333.985 2.2 ;
      RECT 353.375 2 355.585 2.2 ;
      RECT 2.495 2.42 90.145 2.62 ;
      RECT 92.735 2.42 180.385 2.62 ;
      RECT 182.975 2.42 270.625 2.62 ;
      RECT 1.055 2.84 89.185 3.04 ;
      RECT 91.775 2.84 179.425 3.04 ;
      RECT 182.015 2.84 269.665 3.04 ;
      RECT 272.255 2.84 356.065 3.04 ;
      RECT 2.975 3.26 21.985 3.46 ;
      RECT 23.135 3.26 43.585 3.46 ;
      RECT 44.735 3.26 65.185 3.46 ;
      RECT 66.335 3.26 86.785 3.46 ;
      RECT 87.935 3.26 90.625 3.46 ;
      RECT 93.215 3.26 112.225 3.46 ;
      RECT 113.375 3.26 133.825 3.46 ;
      RECT 134.975 3.26 155.425 3.46 ;
      RECT 156.575 3.26 177.025 3.46 ;
      RECT 178.175 3.26 180.865 3.46 ;
      RECT 183.455 3.26 202.465 3.46 ;
      RECT 203.615 3.26 224.065 3.46 ;
      RECT 225.215 3.26 245.665 3.46 ;
      RECT 246.815 3.26 267.265 3.46 ;
      RECT 268.415 3.26 271.105 3.46 ;
      RECT 273.695 3.26 292.705 3.46 ;
      RECT 293.855 3.26 314.305 3.46 ;
      RECT 315.455 3.26 335.905 3.46 ;
      RECT 337.055 3.26 357.505 3.46 ;
  END
END garc_cnt16_csel

END LIBRARY
