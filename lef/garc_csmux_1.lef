# garc_csmux_1.lef : LEF abstract of garc_csmux_1
# Generated from the built layout by: python3 -m garc.lef garc_csmux_1 --gds build/gds/garc_csmux_1.gds --verilog cells/garc_csmux_1/garc_csmux_1.v

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_csmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garc_csmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.51 0.85 1.86 ;
    END
  END CI
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 1.51 2.29 1.86 ;
    END
  END P
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 1.51 1.81 1.86 ;
    END
  END G
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.47 1.51 3.73 1.86 ;
    END
  END CO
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
      RECT 0.855 0.22 1.015 0.99 ;
      RECT 2.99 0.22 3.15 1.33 ;
      RECT 0.345 0.42 0.505 1.17 ;
      RECT 1.77 0.42 1.93 1.33 ;
      RECT 3.5 0.73 3.66 1.51 ;
      RECT 0.25 1.17 1.11 1.33 ;
      RECT 1.11 1.17 1.27 1.68 ;
      RECT 1.93 1.17 2.47 1.33 ;
      RECT 2.47 1.17 2.63 1.61 ;
      RECT 0.25 1.33 0.41 2.08 ;
      RECT 3.02 1.51 3.28 1.87 ;
      RECT 2.47 1.61 3.02 1.77 ;
      RECT 2.47 1.77 2.63 2.2 ;
      RECT 3.5 1.86 3.66 3.02 ;
      RECT 1.77 2.04 1.93 3.02 ;
      RECT 1.93 2.04 2.47 2.2 ;
      RECT 0.25 2.08 0.505 2.24 ;
      RECT 0.855 2.08 1.015 3.56 ;
      RECT 2.99 2.08 3.15 3.56 ;
      RECT 0.345 2.24 0.505 3.19 ;
      RECT 0.155 3.19 0.505 3.35 ;
  END
END garc_csmux_1

END LIBRARY
