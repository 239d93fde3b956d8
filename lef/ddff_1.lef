# ---------------------------------------------------------------------------
# ddff_1.lef      abstract written by scstick stick from cells/ddff_1.stk
# ---------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ddff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddff_1 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.47 1.46 16.96 1.62 ;
        RECT 16.96 0.625 17.12 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.8 1.33 1.96 ;
        RECT 1.12 1.12 1.28 1.8 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.79 1.46 8.05 1.62 ;
        RECT 7.84 1.62 8 2.64 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.76 4 ;
        RECT 1.6 3.015 1.76 3.56 ;
        RECT 4.48 3.02 4.64 3.56 ;
        RECT 7.36 3.02 7.52 3.56 ;
        RECT 7.84 2.91 8 3.56 ;
        RECT 10.24 3.02 10.4 3.56 ;
        RECT 14.08 3.015 14.24 3.56 ;
        RECT 16 3.015 16.16 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 1.6 0.22 1.76 0.885 ;
        RECT 4.48 0.22 4.64 0.76 ;
        RECT 7.36 0.22 7.52 0.86 ;
        RECT 10.24 0.22 10.4 0.76 ;
        RECT 14.08 0.22 14.24 0.76 ;
        RECT 16 0.22 16.16 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.4 0.5 6.56 1.28 ;
      RECT 6.4 1.28 6.56 3.28 ;
      RECT 6.56 1.12 8.27 1.28 ;
      RECT 8.27 1.12 8.48 1.46 ;
      RECT 8.27 1.46 8.53 1.62 ;
      RECT 3.52 0.5 3.68 3.28 ;
      RECT 3.68 1.8 5.17 1.96 ;
      RECT 5.375 1.435 5.44 1.645 ;
      RECT 5.44 0.5 5.6 3.28 ;
      RECT 5.6 1.435 5.665 1.96 ;
      RECT 5.665 1.8 6.13 1.96 ;
      RECT 13.055 1.775 13.345 1.985 ;
      RECT 13.07 1.46 13.33 1.775 ;
      RECT 2.495 0.755 2.785 0.965 ;
      RECT 2.56 0.5 2.72 0.755 ;
      RECT 2.56 0.965 2.72 3.275 ;
      RECT 2.72 1.46 3.25 1.62 ;
      RECT 8.735 0.755 9.025 0.965 ;
      RECT 8.735 2.115 9.025 2.325 ;
      RECT 8.75 1.8 9.01 2.115 ;
      RECT 8.8 0.965 8.96 1.8 ;
      RECT 12.575 2.115 12.865 2.325 ;
      RECT 12.59 1.46 12.85 1.62 ;
      RECT 12.64 1.62 12.8 2.115 ;
      RECT 0.64 0.625 0.8 2.14 ;
      RECT 0.64 2.14 1.6 2.3 ;
      RECT 0.64 2.3 0.8 3.28 ;
      RECT 1.6 1.8 1.76 2.3 ;
      RECT 1.76 1.8 2.29 1.96 ;
      RECT 15.04 0.5 15.2 3.275 ;
      RECT 15.2 1.8 16.69 1.96 ;
      RECT 9.28 0.6 9.44 3.275 ;
      RECT 9.44 1.46 10.93 1.62 ;
      RECT 9.71 2.14 11.2 2.3 ;
      RECT 11.135 0.755 11.425 0.965 ;
      RECT 11.2 0.5 11.36 0.755 ;
      RECT 11.2 0.965 11.36 3.28 ;
      RECT 14.495 0.755 14.785 0.965 ;
      RECT 14.51 1.46 14.77 1.62 ;
      RECT 14.56 0.965 14.72 1.46 ;
      RECT 12.16 0.6 12.32 2.82 ;
      RECT 12.16 2.82 13.055 2.98 ;
      RECT 13.055 2.795 13.345 3.005 ;
      RECT 13.12 3.005 13.28 3.25 ;
      RECT 14.03 1.8 14.72 1.96 ;
      RECT 14.495 2.795 14.785 3.005 ;
      RECT 14.56 1.96 14.72 2.795 ;
    LAYER Metal2 ;
      RECT 5.375 1.44 13.1 1.64 ;
      RECT 13.1 1.44 13.3 2.025 ;
      RECT 2.495 0.76 9.025 0.96 ;
      RECT 8.735 2.12 12.865 2.32 ;
      RECT 11.135 0.76 14.785 0.96 ;
      RECT 13.055 2.8 14.785 3 ;
  END
END ddff_1

END LIBRARY
