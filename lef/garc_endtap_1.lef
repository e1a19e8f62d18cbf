# garc_endtap_1.lef : LEF abstract of garc_endtap_1
# Generated from the built layout by: python3 -m garc.lef garc_endtap_1 --gds build/gds/garc_endtap_1.gds --verilog cells/garc_endtap_1/garc_endtap_1.v

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_endtap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garc_endtap_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.56 1.33 2.7 ;
    END
  END H
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.415 0.85 1.1 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.22 0.335 0.985 ;
      RECT 1.28 0.58 1.54 0.94 ;
      RECT 0.85 0.68 1.28 0.84 ;
      RECT 0.38 1.56 0.64 1.92 ;
      RECT 0.64 1.6 1.07 1.88 ;
      RECT 1.585 1.965 1.745 3.56 ;
  END
END garc_endtap_1

END LIBRARY
