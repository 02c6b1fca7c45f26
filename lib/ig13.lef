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
