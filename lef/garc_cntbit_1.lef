# garc_cntbit_1.lef : LEF abstract of garc_cntbit_1
# Generated from the built layout by: python3 -m garc.lef garc_cntbit_1 --gds build/gds/garc_cntbit_1.gds --verilog cells/garc_cntbit_1/garc_cntbit_1.v

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garc_cntbit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garc_cntbit_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.535 1.33 1.86 ;
    END
  END CK
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.03 1.535 14.29 1.86 ;
    END
  END T
  PIN RST_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.87 1.535 6.13 1.86 ;
    END
  END RST_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.47 1.535 15.73 1.86 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.22 0.845 1.065 ;
      RECT 4 0.22 4.16 1.065 ;
      RECT 9.015 0.22 9.175 1.065 ;
      RECT 10.715 0.22 10.875 1.065 ;
      RECT 14.115 0.22 14.275 1.065 ;
      RECT 14.965 0.22 15.125 1.065 ;
      RECT 1.62 0.465 1.78 0.675 ;
      RECT 11.14 0.465 11.3 0.675 ;
      RECT 1.78 0.515 2.205 0.675 ;
      RECT 11.3 0.515 11.905 0.675 ;
      RECT 11.905 0.515 12.065 1.1 ;
      RECT 1.62 0.675 1.78 0.725 ;
      RECT 2.045 0.675 2.205 3.055 ;
      RECT 11.14 0.675 11.3 0.725 ;
      RECT 0.175 0.77 0.335 2.215 ;
      RECT 1.195 0.77 1.355 1.1 ;
      RECT 2.725 0.77 2.885 2.47 ;
      RECT 5.275 0.77 6.295 0.93 ;
      RECT 6.295 0.77 6.455 1.1 ;
      RECT 6.975 0.77 8.59 0.93 ;
      RECT 8.59 0.77 8.75 1.45 ;
      RECT 10.205 0.77 10.365 1.1 ;
      RECT 12.415 0.77 12.575 0.94 ;
      RECT 12.925 0.77 13.085 0.94 ;
      RECT 13.605 0.77 13.765 1.1 ;
      RECT 15.475 0.77 15.635 1.535 ;
      RECT 5.275 0.93 5.69 1.1 ;
      RECT 6.975 0.93 7.135 1.1 ;
      RECT 1.355 0.94 1.695 1.1 ;
      RECT 9.355 0.94 9.515 1.28 ;
      RECT 9.515 0.94 10.205 1.1 ;
      RECT 12.33 0.94 12.575 1.1 ;
      RECT 12.84 0.94 13.085 1.1 ;
      RECT 13.265 0.94 13.605 1.1 ;
      RECT 1.535 1.1 1.695 2.045 ;
      RECT 5.53 1.1 5.69 2.3 ;
      RECT 12.33 1.1 12.49 1.195 ;
      RECT 12.84 1.1 13 1.78 ;
      RECT 13.265 1.1 13.425 1.28 ;
      RECT 7.315 1.11 8.25 1.27 ;
      RECT 8.25 1.11 8.41 1.66 ;
      RECT 12.245 1.195 12.405 1.44 ;
      RECT 12.405 1.195 12.49 1.355 ;
      RECT 7.315 1.27 7.475 1.44 ;
      RECT 3.15 1.28 4 1.4 ;
      RECT 4 1.28 4.16 1.525 ;
      RECT 6.04 1.28 6.2 1.535 ;
      RECT 6.2 1.28 7.315 1.44 ;
      RECT 9.185 1.28 9.515 1.44 ;
      RECT 11.14 1.28 11.3 1.62 ;
      RECT 11.3 1.28 12.245 1.44 ;
      RECT 13.18 1.28 13.425 1.61 ;
      RECT 9.695 1.315 9.855 1.365 ;
      RECT 4.16 1.365 4.765 1.525 ;
      RECT 4.765 1.365 4.85 1.61 ;
      RECT 4.85 1.365 4.925 1.865 ;
      RECT 9.695 1.365 11.14 1.525 ;
      RECT 0.515 1.4 0.675 1.61 ;
      RECT 3.065 1.4 4 1.44 ;
      RECT 13.945 1.4 14.105 1.45 ;
      RECT 3.065 1.44 3.225 1.66 ;
      RECT 3.225 1.44 3.31 1.61 ;
      RECT 9.185 1.44 9.345 1.66 ;
      RECT 0.675 1.45 1.025 1.61 ;
      RECT 1.025 1.45 1.185 1.535 ;
      RECT 4.925 1.45 5.01 1.865 ;
      RECT 8.59 1.45 9.005 1.61 ;
      RECT 13.425 1.45 13.68 1.61 ;
      RECT 13.945 1.45 14.19 1.535 ;
      RECT 7.655 1.485 7.815 1.78 ;
      RECT 9.695 1.525 9.855 1.575 ;
      RECT 1.025 1.535 1.07 1.86 ;
      RECT 1.33 1.535 1.355 1.86 ;
      RECT 6.13 1.535 6.2 1.865 ;
      RECT 13.945 1.535 14.03 1.86 ;
      RECT 14.29 1.535 14.36 1.86 ;
      RECT 0.515 1.61 0.675 1.66 ;
      RECT 8.845 1.61 9.005 1.875 ;
      RECT 13.18 1.61 13.34 1.66 ;
      RECT 13.52 1.61 13.68 2.64 ;
      RECT 6.465 1.62 6.625 2.255 ;
      RECT 6.625 1.62 7.655 1.78 ;
      RECT 11.14 1.62 11.385 1.78 ;
      RECT 11.565 1.62 11.725 2 ;
      RECT 11.725 1.62 12.84 1.78 ;
      RECT 3.66 1.655 3.82 1.865 ;
      RECT 3.82 1.705 4.425 1.865 ;
      RECT 4.425 1.705 4.585 2.13 ;
      RECT 5.01 1.705 5.19 1.865 ;
      RECT 5.19 1.705 5.35 2 ;
      RECT 11.225 1.78 11.385 2.375 ;
      RECT 1.025 1.86 1.355 1.865 ;
      RECT 5.87 1.86 6.13 1.865 ;
      RECT 13.945 1.86 14.105 2.165 ;
      RECT 14.105 1.86 14.36 1.865 ;
      RECT 15.475 1.86 15.72 1.865 ;
      RECT 3.66 1.865 3.82 1.915 ;
      RECT 5.955 1.865 6.115 2.085 ;
      RECT 15.475 1.865 15.635 3.14 ;
      RECT 7.995 1.875 9.6 1.96 ;
      RECT 7.485 1.96 9.44 2.035 ;
      RECT 9.44 1.96 9.6 2.205 ;
      RECT 7.485 2.035 7.645 2.205 ;
      RECT 7.645 2.035 8.155 2.12 ;
      RECT 1.28 2.045 1.62 2.205 ;
      RECT 1.62 2.045 1.78 2.13 ;
      RECT 5.69 2.045 5.775 2.46 ;
      RECT 7.23 2.045 7.485 2.205 ;
      RECT 9.6 2.045 9.865 2.205 ;
      RECT 9.865 2.045 10.025 2.34 ;
      RECT 10.885 2.08 11.045 2.34 ;
      RECT 1.62 2.13 1.865 2.29 ;
      RECT 4.425 2.13 4.67 2.29 ;
      RECT 10.545 2.13 10.885 2.29 ;
      RECT 0.94 2.165 1.1 2.425 ;
      RECT 4.085 2.165 4.245 2.3 ;
      RECT 13.18 2.165 13.34 2.725 ;
      RECT 13.86 2.165 14.02 2.425 ;
      RECT 14.02 2.165 14.105 2.375 ;
      RECT 14.965 2.2 15.125 3.56 ;
      RECT 1.28 2.205 1.44 2.64 ;
      RECT 7.23 2.205 7.39 2.725 ;
      RECT 0.175 2.215 0.94 2.375 ;
      RECT 3.915 2.215 4.085 2.3 ;
      RECT 11.385 2.215 12.16 2.375 ;
      RECT 12.16 2.215 12.32 2.385 ;
      RECT 1.705 2.29 1.865 2.425 ;
      RECT 4.51 2.29 4.67 2.47 ;
      RECT 10.545 2.29 10.705 2.46 ;
      RECT 3.745 2.3 4.245 2.425 ;
      RECT 4.85 2.3 5.69 2.46 ;
      RECT 5.775 2.3 5.955 2.46 ;
      RECT 5.955 2.3 6.115 2.47 ;
      RECT 7.91 2.3 8.93 2.46 ;
      RECT 8.93 2.3 9.09 2.545 ;
      RECT 10.205 2.3 10.545 2.46 ;
      RECT 0.175 2.375 0.335 3.055 ;
      RECT 3.235 2.385 3.395 2.63 ;
      RECT 3.395 2.385 3.745 2.545 ;
      RECT 9.09 2.385 9.175 2.545 ;
      RECT 12.16 2.385 12.245 2.545 ;
      RECT 12.245 2.385 12.405 2.63 ;
      RECT 3.745 2.425 4.075 2.46 ;
      RECT 3.745 2.46 3.905 2.545 ;
      RECT 4.85 2.46 5.01 2.63 ;
      RECT 7.91 2.46 8.07 2.63 ;
      RECT 10.205 2.46 10.365 3.055 ;
      RECT 2.725 2.47 2.885 3.055 ;
      RECT 2.885 2.47 3.235 2.63 ;
      RECT 4.51 2.47 4.85 2.63 ;
      RECT 5.955 2.47 6.2 2.555 ;
      RECT 7.74 2.47 7.91 2.63 ;
      RECT 12.405 2.47 12.49 2.63 ;
      RECT 9.015 2.545 9.175 3.055 ;
      RECT 5.955 2.555 6.21 2.63 ;
      RECT 6.21 2.555 6.37 2.725 ;
      RECT 9.44 2.59 9.6 2.64 ;
      RECT 11.14 2.59 11.3 2.8 ;
      RECT 4.68 2.63 4.84 3.055 ;
      RECT 6.04 2.63 6.21 2.715 ;
      RECT 7.74 2.63 7.9 3.055 ;
      RECT 12.33 2.63 12.49 2.725 ;
      RECT 1.195 2.64 1.44 2.8 ;
      RECT 9.44 2.64 10.205 2.8 ;
      RECT 11.3 2.64 11.735 2.8 ;
      RECT 11.735 2.64 11.895 2.885 ;
      RECT 13.52 2.64 13.765 2.8 ;
      RECT 6.21 2.725 6.455 2.885 ;
      RECT 6.975 2.725 7.135 3.055 ;
      RECT 7.135 2.725 7.39 2.885 ;
      RECT 11.895 2.725 12.065 2.885 ;
      RECT 12.33 2.725 12.575 2.885 ;
      RECT 12.925 2.725 13.34 2.885 ;
      RECT 0.685 2.76 0.845 3.56 ;
      RECT 4 2.76 4.16 3.56 ;
      RECT 5.275 2.76 5.435 3.56 ;
      RECT 8.42 2.76 8.58 3.56 ;
      RECT 10.715 2.76 10.875 3.56 ;
      RECT 14.115 2.76 14.275 3.56 ;
      RECT 1.195 2.8 1.355 3.055 ;
      RECT 9.44 2.8 9.6 2.85 ;
      RECT 11.14 2.8 11.3 2.85 ;
      RECT 13.605 2.8 13.765 3.055 ;
      RECT 6.295 2.885 6.455 3.055 ;
      RECT 11.905 2.885 12.065 3.055 ;
      RECT 12.415 2.885 12.575 3.055 ;
      RECT 12.925 2.885 13.085 3.055 ;
  END
END garc_cntbit_1

END LIBRARY
