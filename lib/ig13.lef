# ig13 (Itera-Guard) cell library, IHP SG13G2. Written by itera_guard.views.lef from
# build/gds/<cell>.gds; an edit fails the gate (it compares this file byte for byte).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE IgCoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.2 ;
END IgCoreSite

MACRO FA_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FA_X1 0 0 ;
  SIZE 9.12 BY 4.2 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.695 4.185 0.76 ;
        RECT 4.455 0.695 4.665 0.985 ;
        RECT 3.975 0.76 4.455 0.92 ;
        RECT 3.975 0.92 4.185 0.985 ;
        RECT 4 0.985 4.16 1.28 ;
        RECT 6.21 1.215 6.42 1.505 ;
        RECT 1.175 1.28 6.21 1.44 ;
        RECT 6.855 1.425 7.065 1.715 ;
        RECT 6.665 1.49 6.855 1.65 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 1.7 6.445 1.86 ;
        RECT 2.08 1.86 2.24 2.055 ;
        RECT 1.575 2.055 1.785 2.12 ;
        RECT 2.055 2.055 2.265 2.345 ;
        RECT 1.575 2.12 2.055 2.28 ;
        RECT 1.575 2.28 1.785 2.345 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.425 7.545 1.715 ;
        RECT 7.36 1.715 7.52 2.07 ;
        RECT 6.97 1.91 7.13 2.28 ;
        RECT 7.13 1.91 7.36 2.07 ;
        RECT 2.675 2.055 2.935 2.41 ;
        RECT 3.975 2.055 4.185 2.12 ;
        RECT 6.375 2.055 6.585 2.12 ;
        RECT 3.975 2.12 6.97 2.28 ;
        RECT 3.975 2.28 4.185 2.345 ;
        RECT 6.375 2.28 6.585 2.345 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.435 0.47 0.935 ;
        RECT 0.135 0.485 0.31 0.775 ;
        RECT 0.47 0.5 0.645 0.935 ;
        RECT 0.435 0.935 0.645 1.1 ;
        RECT 0.46 1.1 0.62 1.49 ;
        RECT 0.16 1.49 0.62 1.65 ;
        RECT 0.16 1.65 0.32 2.65 ;
        RECT 0.16 2.65 0.31 2.875 ;
        RECT 0.31 2.65 0.435 3.455 ;
        RECT 0.435 2.65 0.62 3.63 ;
        RECT 0.62 2.69 0.645 3.63 ;
        RECT 0.135 2.875 0.31 3.295 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.65 0.435 8.81 1.13 ;
        RECT 8.81 0.485 8.985 0.905 ;
        RECT 8.475 0.5 8.5 1.1 ;
        RECT 8.5 0.5 8.65 1.13 ;
        RECT 8.81 0.905 8.96 1.13 ;
        RECT 8.8 1.13 8.96 2.65 ;
        RECT 8.5 2.65 8.685 3.63 ;
        RECT 8.685 2.65 8.96 2.875 ;
        RECT 8.475 2.69 8.5 3.63 ;
        RECT 8.685 2.875 8.985 3.295 ;
        RECT 8.685 3.295 8.81 3.455 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 9.12 4.42 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.945 0.22 1.155 0.885 ;
      RECT 2.205 0.22 2.415 0.885 ;
      RECT 4.935 0.22 5.145 0.885 ;
      RECT 5.955 0.22 6.165 0.885 ;
      RECT 7.965 0.22 8.175 1.1 ;
      RECT 1.605 0.42 1.77 0.885 ;
      RECT 2.85 0.42 3.015 0.885 ;
      RECT 1.455 0.455 1.605 0.885 ;
      RECT 3.015 0.455 3.165 0.885 ;
      RECT 3.465 0.455 3.675 0.695 ;
      RECT 5.445 0.455 5.655 0.885 ;
      RECT 6.945 0.455 7.155 0.74 ;
      RECT 7.455 0.455 7.665 0.885 ;
      RECT 1.77 0.485 1.92 0.775 ;
      RECT 2.7 0.485 2.85 0.775 ;
      RECT 7.335 0.485 7.455 0.775 ;
      RECT 3.465 0.695 3.705 0.885 ;
      RECT 6.91 0.74 7.075 0.905 ;
      RECT 7.075 0.74 7.155 0.885 ;
      RECT 6.88 0.76 6.91 0.905 ;
      RECT 3.495 0.885 3.705 0.985 ;
      RECT 6.855 0.905 7.065 1.195 ;
      RECT 7.815 1.425 8.025 1.715 ;
      RECT 8.025 1.49 8.455 1.65 ;
      RECT 7.84 1.715 8 2.33 ;
      RECT 0.665 1.845 0.925 2.2 ;
      RECT 3.185 2.12 3.65 2.28 ;
      RECT 3.49 2.28 3.65 2.65 ;
      RECT 7.36 2.33 8 2.44 ;
      RECT 7.225 2.44 8 2.49 ;
      RECT 7.225 2.49 7.52 2.6 ;
      RECT 7.225 2.6 7.385 2.81 ;
      RECT 1.735 2.65 2.725 2.81 ;
      RECT 2.725 2.65 2.885 3 ;
      RECT 3.49 2.65 7.225 2.81 ;
      RECT 7.965 2.69 8.175 3.98 ;
      RECT 1.735 2.81 1.895 3.23 ;
      RECT 6.97 2.81 7.13 3 ;
      RECT 1.62 2.83 1.665 3.6 ;
      RECT 1.665 2.83 1.735 3.23 ;
      RECT 2.885 2.83 3 3 ;
      RECT 0.945 3 1.155 3.98 ;
      RECT 1.455 3 1.62 3.6 ;
      RECT 2.205 3 2.415 3.98 ;
      RECT 2.725 3 3.165 3.23 ;
      RECT 3.465 3 3.675 3.6 ;
      RECT 4.935 3 5.145 3.98 ;
      RECT 5.445 3 5.655 3.6 ;
      RECT 5.955 3 6.165 3.98 ;
      RECT 6.945 3 7.155 3.6 ;
      RECT 7.455 3 7.665 3.6 ;
      RECT 7.335 3.005 7.455 3.295 ;
      RECT 2.955 3.23 3.165 3.6 ;
    LAYER Metal2 ;
      RECT 1.71 0.485 1.92 0.525 ;
      RECT 2.7 0.485 2.91 0.775 ;
      RECT 5.445 0.485 5.655 0.525 ;
      RECT 1.67 0.525 2.7 0.735 ;
      RECT 2.91 0.525 2.95 0.735 ;
      RECT 5.405 0.525 7.585 0.735 ;
      RECT 3.495 0.695 3.705 1.405 ;
      RECT 1.71 0.735 1.92 0.775 ;
      RECT 5.445 0.735 5.655 0.775 ;
      RECT 7.815 0.905 8.025 1.715 ;
      RECT 6.815 0.945 7.815 1.155 ;
      RECT 8.025 0.945 8.065 1.155 ;
      RECT 1.095 1.115 1.305 1.155 ;
      RECT 1.055 1.155 3.495 1.365 ;
      RECT 3.705 1.155 3.745 1.365 ;
      RECT 6.21 1.215 6.585 1.255 ;
      RECT 6.17 1.255 6.625 1.465 ;
      RECT 1.095 1.365 1.305 2.625 ;
      RECT 6.855 1.425 7.065 1.465 ;
      RECT 6.21 1.465 7.105 1.505 ;
      RECT 6.335 1.505 7.105 1.675 ;
      RECT 6.375 1.675 6.585 1.715 ;
      RECT 6.855 1.675 7.065 1.715 ;
      RECT 0.895 1.725 1.095 2.255 ;
      RECT 0.69 1.845 0.895 2.135 ;
      RECT 0.65 1.885 0.69 2.095 ;
      RECT 1.305 1.885 1.345 2.095 ;
      RECT 2.7 2.055 2.91 2.095 ;
      RECT 3.975 2.055 4.185 2.345 ;
      RECT 2.66 2.095 3.975 2.305 ;
      RECT 4.185 2.095 4.225 2.305 ;
      RECT 2.7 2.305 2.91 2.345 ;
      RECT 3.015 2.585 3.225 3.045 ;
      RECT 1.055 2.625 3.015 2.835 ;
      RECT 3.225 2.625 3.265 2.835 ;
      RECT 1.095 2.835 1.305 2.875 ;
      RECT 3.465 3.005 3.675 3.295 ;
      RECT 5.445 3.005 5.655 3.045 ;
      RECT 7.335 3.005 7.545 3.295 ;
      RECT 2.975 3.045 3.465 3.255 ;
      RECT 3.675 3.045 3.715 3.255 ;
      RECT 5.405 3.045 7.335 3.255 ;
      RECT 7.545 3.045 7.585 3.255 ;
      RECT 3.015 3.255 3.225 3.295 ;
      RECT 5.445 3.255 5.655 3.295 ;
  END
END FA_X1

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.44 BY 4.2 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.34 0.825 2.44 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 0.55 1.305 1.2 ;
        RECT 1.095 1.2 1.305 2.62 ;
        RECT 0.95 2.62 1.305 3.63 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 1.44 4.42 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.22 0.44 0.5 ;
      RECT 0.23 0.5 0.49 1.15 ;
      RECT 0.23 2.69 0.49 3.7 ;
      RECT 0.28 3.7 0.44 3.98 ;
  END
END INV_X1

MACRO LS_DIODE_NOTD_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LS_DIODE_NOTD_X1 0 0 ;
  SIZE 12.96 BY 8.4 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 1.535 4.185 2.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 0.6 11.385 3.7 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0 8.18 12.96 8.62 ;
    END
  END VSS
  PIN VddH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 12.96 4.42 ;
    END
  END VddH
  PIN VddL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.84 12.96 1.68 ;
    END
  END VddL
  OBS
    LAYER Metal1 ;
      RECT 12.135 0.22 12.345 0.86 ;
      RECT 2.535 0.875 2.745 1.475 ;
      RECT 3.495 0.875 3.705 1.475 ;
      RECT 4.455 0.875 4.665 3.48 ;
      RECT 5.415 0.875 5.625 1.475 ;
      RECT 6.375 0.875 6.585 3.48 ;
      RECT 7.335 0.875 7.545 1.475 ;
      RECT 11.655 1.255 11.865 1.685 ;
      RECT 5.895 1.675 6.105 2.105 ;
      RECT 10.695 2.935 10.905 3.365 ;
      RECT 5.415 3.005 5.625 3.48 ;
      RECT 10.215 3.44 10.425 3.98 ;
      RECT 0.615 4.42 0.825 4.96 ;
      RECT 5.415 4.42 5.625 4.96 ;
      RECT 1.575 4.85 1.785 5.395 ;
      RECT 2.535 4.85 2.745 5.395 ;
      RECT 3.495 4.85 3.705 5.395 ;
      RECT 4.455 4.85 4.665 5.395 ;
      RECT 1.095 5.035 1.305 5.465 ;
      RECT 4.935 5.035 5.145 5.465 ;
      RECT 2.055 5.455 2.265 5.885 ;
      RECT 3.975 5.455 4.185 5.885 ;
      RECT 1.095 7.135 1.305 7.565 ;
      RECT 6.855 7.135 7.065 7.565 ;
      RECT 2.055 7.205 2.265 7.9 ;
      RECT 4.935 7.205 5.145 7.9 ;
      RECT 7.815 7.205 8.025 7.9 ;
      RECT 10.695 7.205 10.905 7.9 ;
      RECT 0.615 7.64 0.825 8.18 ;
      RECT 3.495 7.64 3.705 8.18 ;
      RECT 6.375 7.64 6.585 8.18 ;
      RECT 9.255 7.64 9.465 8.18 ;
      RECT 12.135 7.64 12.345 8.18 ;
    LAYER Metal2 ;
      RECT 4.895 0.015 5.185 0.215 ;
      RECT 4.935 0.215 5.145 3.295 ;
      RECT 2.535 0.905 2.745 1.615 ;
      RECT 3.495 0.905 3.705 1.615 ;
      RECT 5.415 0.905 5.625 1.615 ;
      RECT 7.335 0.905 7.545 1.615 ;
      RECT 11.655 1.325 11.865 7.495 ;
      RECT 5.895 1.745 6.105 2.455 ;
      RECT 3.015 2.165 3.225 7.495 ;
      RECT 4.455 2.165 4.665 2.875 ;
      RECT 5.415 3.005 5.625 8.185 ;
      RECT 6.375 3.005 6.585 7.075 ;
      RECT 10.695 3.005 10.905 4.975 ;
      RECT 1.575 4.265 1.785 5.395 ;
      RECT 4.935 4.265 5.145 5.395 ;
      RECT 1.095 4.685 1.305 5.395 ;
      RECT 4.455 4.685 4.665 5.395 ;
      RECT 2.535 5.105 2.745 5.815 ;
      RECT 3.495 5.105 3.705 5.815 ;
      RECT 3.975 5.105 4.185 7.495 ;
      RECT 2.055 5.525 2.265 7.495 ;
      RECT 4.935 6.785 5.145 7.495 ;
      RECT 6.855 6.785 7.065 7.495 ;
      RECT 1.095 7.205 1.305 7.915 ;
      RECT 7.815 7.205 8.025 7.915 ;
      RECT 10.695 7.205 10.905 7.915 ;
      RECT 5.375 8.185 5.665 8.385 ;
    LAYER Metal3 ;
      RECT 2.975 2.21 6.145 2.41 ;
      RECT 4.895 3.05 5.665 3.25 ;
      RECT 1.535 4.31 5.185 4.51 ;
      RECT 1.055 4.73 10.945 4.93 ;
      RECT 3.455 5.15 4.225 5.35 ;
      RECT 2.015 5.57 2.785 5.77 ;
      RECT 2.015 6.83 5.185 7.03 ;
      RECT 6.335 6.83 7.105 7.03 ;
      RECT 1.055 7.25 3.265 7.45 ;
      RECT 3.935 7.25 11.905 7.45 ;
  END
END LS_DIODE_NOTD_X1

MACRO LS_DIODE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN LS_DIODE_X1 0 0 ;
  SIZE 12.96 BY 8.4 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 1.535 4.185 2.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 0.6 11.385 3.7 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0 8.18 12.96 8.62 ;
    END
  END VSS
  PIN VddH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 12.96 4.42 ;
    END
  END VddH
  PIN VddL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.84 12.96 1.68 ;
    END
  END VddL
  OBS
    LAYER Metal1 ;
      RECT 12.135 0.22 12.345 0.86 ;
      RECT 2.535 0.875 2.745 1.475 ;
      RECT 3.495 0.875 3.705 1.475 ;
      RECT 4.455 0.875 4.665 3.48 ;
      RECT 5.415 0.875 5.625 1.475 ;
      RECT 6.375 0.875 6.585 3.48 ;
      RECT 7.335 0.875 7.545 1.475 ;
      RECT 11.655 1.255 11.865 1.685 ;
      RECT 5.895 1.675 6.105 2.105 ;
      RECT 10.695 2.935 10.905 3.365 ;
      RECT 5.415 3.005 5.625 3.48 ;
      RECT 10.215 3.44 10.425 3.98 ;
      RECT 0.615 4.42 0.825 5.33 ;
      RECT 11.175 4.42 11.385 5.33 ;
      RECT 3.495 4.73 3.705 5.395 ;
      RECT 8.295 4.73 8.505 5.395 ;
      RECT 4.455 4.85 4.665 5.395 ;
      RECT 5.415 4.85 5.625 5.395 ;
      RECT 6.375 4.85 6.585 5.395 ;
      RECT 7.335 4.85 7.545 5.395 ;
      RECT 3.975 5.035 4.185 5.465 ;
      RECT 7.815 5.035 8.025 5.465 ;
      RECT 2.055 5.455 2.265 5.885 ;
      RECT 4.935 5.455 5.145 5.885 ;
      RECT 6.855 5.455 7.065 5.885 ;
      RECT 9.735 5.455 9.945 5.885 ;
      RECT 1.095 7.135 1.305 7.565 ;
      RECT 6.855 7.135 7.065 7.565 ;
      RECT 2.055 7.205 2.265 7.9 ;
      RECT 4.935 7.205 5.145 7.9 ;
      RECT 7.815 7.205 8.025 7.9 ;
      RECT 10.695 7.205 10.905 7.9 ;
      RECT 0.615 7.64 0.825 8.18 ;
      RECT 3.495 7.64 3.705 8.18 ;
      RECT 6.375 7.64 6.585 8.18 ;
      RECT 9.255 7.64 9.465 8.18 ;
      RECT 12.135 7.64 12.345 8.18 ;
    LAYER Metal2 ;
      RECT 4.895 0.015 5.185 0.215 ;
      RECT 4.935 0.215 5.145 3.295 ;
      RECT 2.535 0.905 2.745 1.615 ;
      RECT 3.495 0.905 3.705 1.615 ;
      RECT 5.415 0.905 5.625 1.615 ;
      RECT 7.335 0.905 7.545 1.615 ;
      RECT 11.655 1.325 11.865 7.495 ;
      RECT 5.895 1.745 6.105 2.455 ;
      RECT 1.095 2.165 1.305 7.495 ;
      RECT 4.455 2.165 4.665 2.875 ;
      RECT 5.415 3.005 5.625 3.715 ;
      RECT 5.895 3.005 6.105 8.185 ;
      RECT 6.375 3.005 6.585 4.555 ;
      RECT 10.695 3.005 10.905 5.395 ;
      RECT 8.775 4.265 8.985 7.075 ;
      RECT 4.455 4.685 4.665 5.395 ;
      RECT 7.815 4.685 8.025 5.395 ;
      RECT 3.495 5.105 3.705 5.815 ;
      RECT 3.975 5.105 4.185 5.815 ;
      RECT 5.415 5.105 5.625 5.815 ;
      RECT 6.375 5.105 6.585 6.235 ;
      RECT 7.335 5.105 7.545 5.815 ;
      RECT 8.295 5.105 8.505 5.815 ;
      RECT 2.055 5.525 2.265 6.235 ;
      RECT 4.935 5.525 5.145 7.495 ;
      RECT 6.855 5.525 7.065 6.235 ;
      RECT 9.735 5.525 9.945 6.235 ;
      RECT 7.815 5.945 8.025 7.495 ;
      RECT 6.855 6.785 7.065 7.495 ;
      RECT 2.055 7.205 2.265 7.915 ;
      RECT 10.695 7.205 10.905 7.915 ;
      RECT 5.855 8.185 6.145 8.385 ;
    LAYER Metal3 ;
      RECT 1.055 2.21 6.145 2.41 ;
      RECT 4.895 3.05 6.145 3.25 ;
      RECT 6.335 4.31 9.025 4.51 ;
      RECT 4.415 4.73 8.065 4.93 ;
      RECT 3.935 5.15 10.945 5.35 ;
      RECT 2.015 5.57 3.745 5.77 ;
      RECT 4.895 5.57 5.665 5.77 ;
      RECT 8.255 5.57 9.985 5.77 ;
      RECT 6.335 5.99 8.065 6.19 ;
      RECT 6.815 6.83 9.025 7.03 ;
      RECT 2.015 7.25 5.185 7.45 ;
      RECT 7.775 7.25 11.905 7.45 ;
  END
END LS_DIODE_X1

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN TAP 0 0 ;
  SIZE 0.48 BY 4.2 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 0.48 4.42 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.22 0.32 0.48 ;
  END
END TAP

MACRO XOR2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XOR2_X1 0 0 ;
  SIZE 3.84 BY 4.2 ;
  SYMMETRY X Y ;
  SITE IgCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.685 1.785 1.975 ;
        RECT 1.025 1.75 1.575 1.91 ;
        RECT 1.785 1.75 2.815 1.91 ;
        RECT 1.12 1.91 1.28 2.105 ;
        RECT 1.095 2.105 1.305 2.395 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.685 3.225 1.975 ;
        RECT 3.04 1.975 3.2 2.17 ;
        RECT 2.535 2.105 2.745 2.17 ;
        RECT 1.535 2.17 3.325 2.33 ;
        RECT 2.535 2.33 2.745 2.395 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.795 0.55 1.005 1.085 ;
        RECT 0.795 1.085 1.185 1.15 ;
        RECT 0.82 1.15 1.185 1.18 ;
        RECT 0.82 1.18 1.235 1.49 ;
        RECT 0.16 1.33 0.82 1.49 ;
        RECT 0.16 1.49 0.32 2.17 ;
        RECT 0.16 2.17 0.47 2.33 ;
        RECT 0.31 2.33 0.47 2.69 ;
        RECT 0.285 2.69 0.345 3.715 ;
        RECT 0.345 2.69 0.47 3.65 ;
        RECT 0.47 2.69 0.495 3.63 ;
        RECT 0.135 3.005 0.285 3.715 ;
        RECT 0.13 3.28 0.135 3.44 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.98 3.84 4.42 ;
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
      RECT 0.285 0.22 0.495 1.15 ;
      RECT 2.07 0.22 2.28 0.885 ;
      RECT 3.345 0.22 3.555 0.885 ;
      RECT 2.835 0.455 3.045 0.76 ;
      RECT 2.605 0.76 3.045 0.885 ;
      RECT 2.605 0.885 3.02 0.92 ;
      RECT 2.605 0.92 2.765 1.49 ;
      RECT 1.56 1.115 1.77 1.18 ;
      RECT 1.56 1.18 2.605 1.34 ;
      RECT 2.765 1.33 3.52 1.49 ;
      RECT 3.52 1.33 3.68 2.65 ;
      RECT 1.56 1.34 1.77 1.405 ;
      RECT 0.515 1.685 0.825 1.985 ;
      RECT 0.795 2.585 1.005 3.63 ;
      RECT 1.815 2.585 2.025 3.63 ;
      RECT 3.37 2.65 3.68 2.75 ;
      RECT 1.305 2.69 1.515 3.98 ;
      RECT 2.325 2.75 2.535 3.98 ;
      RECT 3.345 2.75 3.68 2.81 ;
      RECT 3.345 2.81 3.555 3.69 ;
    LAYER Metal2 ;
      RECT 0.615 1.115 0.825 1.155 ;
      RECT 1.56 1.115 1.77 1.405 ;
      RECT 0.575 1.155 1.56 1.365 ;
      RECT 1.77 1.155 1.81 1.365 ;
      RECT 0.615 1.365 0.825 1.975 ;
      RECT 0.795 2.585 1.005 2.625 ;
      RECT 1.815 2.585 2.025 2.875 ;
      RECT 0.755 2.625 1.815 2.835 ;
      RECT 2.025 2.625 2.065 2.835 ;
      RECT 0.795 2.835 1.005 2.875 ;
  END
END XOR2_X1

END LIBRARY
