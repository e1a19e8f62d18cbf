# garc_csprop_1.lef : LEF abstract of garc_csprop_1
# Generated from the built layout by: python3 -m garc.lef garc_csprop_1 --gds build/gds/garc_csprop_1.gds --verilog cells/garc_csprop_1/garc_csprop_1.v

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_csprop_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garc_csprop_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 1.74 1.81 2.3 ;
    END
  END SI
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.79 0.85 2.3 ;
    END
  END Q
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.99 1.79 3.25 2.3 ;
    END
  END C
  PIN SO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 0.58 0.37 3.16 ;
    END
  END SO
  PIN T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.47 0.58 3.73 3.16 ;
    END
  END T
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 0.22 0.85 0.995 ;
      RECT 2.99 0.22 3.15 0.995 ;
      RECT 1.51 0.58 1.67 1.56 ;
      RECT 2.17 0.58 2.33 1.4 ;
      RECT 0.55 1.35 0.71 1.4 ;
      RECT 3.13 1.35 3.29 1.61 ;
      RECT 0.55 1.4 1.51 1.56 ;
      RECT 2.17 1.4 3.13 1.56 ;
      RECT 0.55 1.56 0.71 1.61 ;
      RECT 1.2 1.56 1.36 3.16 ;
      RECT 2.48 1.56 2.64 3.16 ;
      RECT 0.85 1.85 1.01 2.11 ;
      RECT 2.83 1.85 2.99 2.11 ;
      RECT 0.69 2.745 0.85 3.56 ;
      RECT 1.97 2.745 2.13 3.56 ;
      RECT 2.99 2.745 3.15 3.56 ;
  END
END garc_csprop_1

END LIBRARY
