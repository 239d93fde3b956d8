# ---------------------------------------------------------------------------
# ddff_slp_1.lef      abstract written by scstick stick from cells/ddff_slp_1.stk
# ---------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ddff_slp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddff_slp_1 0 0 ;
  SIZE 21.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.31 1.46 20.8 1.62 ;
        RECT 20.8 0.625 20.96 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.99 1.8 3.25 1.96 ;
        RECT 3.04 1.12 3.2 1.8 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.67 1.46 10.93 1.62 ;
        RECT 10.72 1.62 10.88 2.64 ;
    END
  END D
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.455 1.345 2.665 ;
        RECT 1.07 1.8 1.33 1.96 ;
        RECT 1.12 1.12 1.28 1.8 ;
        RECT 1.12 1.96 1.28 2.455 ;
        RECT 6.83 1.46 7.09 1.62 ;
        RECT 6.88 1.12 7.295 1.28 ;
        RECT 6.88 1.28 7.09 1.46 ;
        RECT 7.295 1.095 7.585 1.305 ;
    END
  END SLEEP_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.6 4 ;
        RECT 1.6 3.02 1.76 3.56 ;
        RECT 3.52 3.015 3.68 3.56 ;
        RECT 6.4 2.91 6.56 3.56 ;
        RECT 10.24 3.02 10.4 3.56 ;
        RECT 10.72 2.91 10.88 3.56 ;
        RECT 13.12 3.02 13.28 3.56 ;
        RECT 15.04 3.02 15.2 3.56 ;
        RECT 16.96 2.99 17.12 3.56 ;
        RECT 17.92 3.015 18.08 3.56 ;
        RECT 19.84 3.015 20 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.6 0.22 ;
        RECT 1.6 0.22 1.76 0.76 ;
        RECT 3.52 0.22 3.68 0.885 ;
        RECT 7.36 0.22 7.52 0.86 ;
        RECT 10.24 0.22 10.4 0.86 ;
        RECT 13.12 0.22 13.28 0.76 ;
        RECT 17.92 0.22 18.08 0.76 ;
        RECT 19.84 0.22 20 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 9.28 0.5 9.44 1.28 ;
      RECT 9.28 1.28 9.44 3.28 ;
      RECT 9.44 1.12 11.15 1.28 ;
      RECT 11.15 1.12 11.36 1.46 ;
      RECT 11.15 1.46 11.41 1.62 ;
      RECT 5.44 0.5 5.6 3.28 ;
      RECT 5.6 1.8 8.05 1.96 ;
      RECT 8.255 1.095 8.545 1.305 ;
      RECT 8.255 3.135 8.545 3.345 ;
      RECT 8.32 0.5 8.48 1.095 ;
      RECT 8.32 1.305 8.48 3.135 ;
      RECT 8.48 1.8 9.01 1.96 ;
      RECT 15.455 2.455 15.745 2.665 ;
      RECT 15.52 2.14 15.68 2.455 ;
      RECT 16.415 1.095 16.705 1.305 ;
      RECT 16.43 1.305 16.69 1.62 ;
      RECT 4.415 0.415 4.705 0.625 ;
      RECT 4.48 0.625 4.64 3.275 ;
      RECT 4.64 1.46 5.17 1.62 ;
      RECT 11.615 0.415 11.905 0.625 ;
      RECT 11.615 1.775 11.905 1.985 ;
      RECT 11.68 0.625 11.84 1.775 ;
      RECT 16.895 1.435 17.185 1.645 ;
      RECT 16.96 1.645 17.12 1.96 ;
      RECT 2.56 0.625 2.72 2.14 ;
      RECT 2.56 2.14 3.52 2.3 ;
      RECT 2.56 2.3 2.72 3.28 ;
      RECT 3.52 1.8 3.68 2.3 ;
      RECT 3.68 1.8 4.21 1.96 ;
      RECT 18.88 0.5 19.04 3.275 ;
      RECT 19.04 1.8 20.53 1.96 ;
      RECT 0.575 3.135 0.865 3.345 ;
      RECT 0.64 0.5 0.8 3.135 ;
      RECT 6.335 2.455 6.625 2.48 ;
      RECT 6.335 2.48 6.625 2.665 ;
      RECT 6.625 2.48 6.83 2.64 ;
      RECT 6.83 2.14 7.09 2.3 ;
      RECT 6.83 2.3 7.04 2.64 ;
      RECT 7.36 2.57 7.52 3.17 ;
      RECT 6.4 0.6 6.56 1.2 ;
      RECT 12.16 0.6 12.32 3.275 ;
      RECT 12.32 1.46 13.81 1.62 ;
      RECT 12.59 2.14 14.08 2.3 ;
      RECT 14.015 0.415 14.305 0.625 ;
      RECT 14.08 0.625 14.24 3.28 ;
      RECT 18.335 0.415 18.625 0.625 ;
      RECT 18.35 1.46 18.61 1.62 ;
      RECT 18.4 0.625 18.56 1.46 ;
      RECT 16 0.5 16.16 2.48 ;
      RECT 16 2.48 16.16 3.25 ;
      RECT 16.16 2.48 17.92 2.64 ;
      RECT 17.87 1.8 18.13 1.96 ;
      RECT 17.92 1.96 18.08 2.64 ;
    LAYER Metal2 ;
      RECT 8.255 1.1 16.705 1.3 ;
      RECT 8.255 3.14 15.5 3.34 ;
      RECT 15.5 2.415 15.7 3.34 ;
      RECT 4.415 0.42 11.905 0.62 ;
      RECT 11.615 1.78 16.94 1.98 ;
      RECT 16.94 1.395 17.14 1.98 ;
      RECT 0.575 3.14 6.38 3.34 ;
      RECT 6.38 2.415 6.58 3.34 ;
      RECT 1.055 2.46 5.9 2.66 ;
      RECT 5.9 1.1 6.1 2.66 ;
      RECT 6.1 1.1 7.585 1.3 ;
      RECT 14.015 0.42 18.625 0.62 ;
  END
END ddff_slp_1

END LIBRARY
