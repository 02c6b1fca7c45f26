# ig13 (Itera-Guard) cell library, IHP SG13G2. Written by itera_guard.views.lef from
# build/gds/<cell>.gds; do not edit by hand (the gate compares it byte for byte).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE IgCoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.2 ;
END IgCoreSite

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
        RECT 0.95 0.94 1.305 1.2 ;
        RECT 1.095 1.2 1.305 2.62 ;
        RECT 0.95 2.62 1.305 2.88 ;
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
      RECT 0.23 0.5 0.49 0.76 ;
      RECT 0.23 3.44 0.49 3.7 ;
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

END LIBRARY
