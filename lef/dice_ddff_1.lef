# ---------------------------------------------------------------------------
# dice_ddff_1.lef      abstract written by scstick stick from cells/dice_ddff_1.stk
# ---------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dice_ddff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dice_ddff_1 0 0 ;
  SIZE 55.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.52 0.625 27.68 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.55 1.8 14.77 1.96 ;
        RECT 13.6 1.12 13.76 1.8 ;
        RECT 13.6 1.96 13.76 2.3 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.63 1.8 23.89 1.96 ;
        RECT 23.68 0.78 23.84 1.8 ;
        RECT 23.68 1.96 23.84 2.3 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 55.2 4 ;
        RECT 1.6 3.02 1.76 3.56 ;
        RECT 4.48 3.02 4.64 3.56 ;
        RECT 9.28 2.92 9.44 3.56 ;
        RECT 12.16 3.02 12.32 3.56 ;
        RECT 14.08 3.02 14.24 3.56 ;
        RECT 16 3.015 16.16 3.56 ;
        RECT 18.88 3.02 19.04 3.56 ;
        RECT 21.76 3.02 21.92 3.56 ;
        RECT 22.72 2.91 22.88 3.56 ;
        RECT 25.6 2.94 25.76 3.56 ;
        RECT 28.48 3.015 28.64 3.56 ;
        RECT 32.32 2.92 32.48 3.56 ;
        RECT 36.16 2.92 36.32 3.56 ;
        RECT 39.04 3.02 39.2 3.56 ;
        RECT 43.84 3.02 44 3.56 ;
        RECT 46.72 2.92 46.88 3.56 ;
        RECT 50.56 2.92 50.72 3.56 ;
        RECT 53.44 3.02 53.6 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 55.2 0.22 ;
        RECT 1.6 0.22 1.76 0.76 ;
        RECT 4.48 0.22 4.64 0.76 ;
        RECT 8.32 0.22 8.48 0.76 ;
        RECT 12.16 0.22 12.32 0.76 ;
        RECT 14.08 0.22 14.24 0.885 ;
        RECT 16 0.22 16.16 0.76 ;
        RECT 18.88 0.22 19.04 0.76 ;
        RECT 21.76 0.22 21.92 0.91 ;
        RECT 25.6 0.22 25.76 0.76 ;
        RECT 28.48 0.22 28.64 0.885 ;
        RECT 32.32 0.22 32.48 0.86 ;
        RECT 35.2 0.22 35.36 0.76 ;
        RECT 36.16 0.22 36.32 0.86 ;
        RECT 39.04 0.22 39.2 0.76 ;
        RECT 43.84 0.22 44 0.76 ;
        RECT 46.72 0.22 46.88 0.86 ;
        RECT 47.68 0.22 47.84 0.76 ;
        RECT 50.56 0.22 50.72 0.86 ;
        RECT 53.44 0.22 53.6 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 20.8 0.5 20.96 2.14 ;
      RECT 20.8 2.14 20.96 3.28 ;
      RECT 20.96 2.14 22.67 2.3 ;
      RECT 22.67 1.8 22.93 1.96 ;
      RECT 22.67 1.96 22.88 2.3 ;
      RECT 0.64 0.5 0.8 2.48 ;
      RECT 0.64 2.48 2.015 2.64 ;
      RECT 0.64 2.64 0.8 3.28 ;
      RECT 2.015 2.465 2.305 2.675 ;
      RECT 15.455 2.465 15.745 2.48 ;
      RECT 15.455 2.48 15.745 2.675 ;
      RECT 15.745 2.48 16.16 2.64 ;
      RECT 15.935 1.645 16.225 1.855 ;
      RECT 16 1.855 16.16 2.48 ;
      RECT 21.215 1.645 21.505 1.855 ;
      RECT 21.28 1.855 21.505 1.96 ;
      RECT 21.505 1.8 22.45 1.96 ;
      RECT 17.855 2.465 18.145 2.675 ;
      RECT 17.92 0.5 18.08 2.465 ;
      RECT 17.92 2.675 18.08 3.28 ;
      RECT 18.08 1.8 19.57 1.96 ;
      RECT 28.895 2.465 29.185 2.675 ;
      RECT 28.91 1.8 29.17 1.96 ;
      RECT 28.96 1.96 29.12 2.465 ;
      RECT 32.735 2.465 33.025 2.675 ;
      RECT 32.75 2.14 33.01 2.465 ;
      RECT 36.575 2.465 36.865 2.675 ;
      RECT 36.59 2.14 36.85 2.465 ;
      RECT 46.175 2.465 46.465 2.675 ;
      RECT 46.19 2.14 46.45 2.465 ;
      RECT 50.015 2.465 50.305 2.675 ;
      RECT 50.03 2.14 50.29 2.465 ;
      RECT 52.895 2.465 53.185 2.675 ;
      RECT 52.91 1.8 53.17 1.96 ;
      RECT 52.96 1.96 53.12 2.465 ;
      RECT 19.84 0.5 20 3.28 ;
      RECT 20 1.8 20.53 1.96 ;
      RECT 29.375 1.645 29.665 1.855 ;
      RECT 29.44 0.5 29.6 1.645 ;
      RECT 29.44 1.855 29.6 3.28 ;
      RECT 30.335 1.645 30.625 1.855 ;
      RECT 30.4 0.78 30.815 0.94 ;
      RECT 30.4 0.94 30.56 1.645 ;
      RECT 30.815 0.415 31.105 0.625 ;
      RECT 30.815 0.625 31.04 0.94 ;
      RECT 31.775 0.415 32.065 0.625 ;
      RECT 31.84 0.625 32 1.28 ;
      RECT 32 1.12 33.01 1.28 ;
      RECT 35.615 0.415 35.905 0.625 ;
      RECT 35.68 0.625 35.84 1.28 ;
      RECT 35.84 1.12 36.85 1.28 ;
      RECT 46.19 1.12 47.615 1.28 ;
      RECT 47.615 1.12 47.84 1.235 ;
      RECT 47.615 1.235 47.905 1.445 ;
      RECT 50.015 1.235 50.305 1.445 ;
      RECT 50.03 1.12 50.29 1.235 ;
      RECT 52.415 1.235 52.705 1.445 ;
      RECT 52.48 0.5 52.64 1.235 ;
      RECT 52.48 1.445 52.64 3.28 ;
      RECT 3.95 1.46 7.295 1.62 ;
      RECT 7.295 1.235 7.52 1.62 ;
      RECT 7.52 1.235 7.585 1.445 ;
      RECT 8.255 1.235 8.32 1.445 ;
      RECT 8.32 1.235 8.545 1.62 ;
      RECT 8.545 1.46 9.97 1.62 ;
      RECT 11.135 0.825 11.425 1.035 ;
      RECT 11.135 1.235 11.425 1.445 ;
      RECT 11.2 0.5 11.36 0.825 ;
      RECT 11.2 1.035 11.36 1.235 ;
      RECT 11.2 1.445 11.36 3.28 ;
      RECT 21.215 0.825 21.505 1.035 ;
      RECT 21.28 1.035 21.505 1.28 ;
      RECT 21.505 1.12 22.72 1.28 ;
      RECT 22.72 1.12 22.88 1.46 ;
      RECT 22.72 1.46 23.36 1.62 ;
      RECT 23.15 1.62 23.36 1.8 ;
      RECT 23.15 1.8 23.41 1.96 ;
      RECT 2.99 1.12 3.52 1.28 ;
      RECT 3.52 0.5 3.68 3.28 ;
      RECT 1.07 1.8 2.56 1.96 ;
      RECT 2.56 0.5 2.72 3.28 ;
      RECT 16.895 0.415 17.185 0.625 ;
      RECT 16.96 0.625 17.12 3.275 ;
      RECT 17.12 1.46 17.65 1.62 ;
      RECT 24.095 0.415 24.385 0.625 ;
      RECT 24.11 1.8 24.37 1.96 ;
      RECT 24.16 0.625 24.32 1.8 ;
      RECT 5.44 2.48 5.6 3.32 ;
      RECT 5.6 2.48 7.84 2.64 ;
      RECT 7.36 0.44 7.52 0.94 ;
      RECT 7.52 0.78 8 0.94 ;
      RECT 7.84 0.94 8 2.64 ;
      RECT 8 2.14 9.01 2.3 ;
      RECT 11.63 1.8 13.12 1.96 ;
      RECT 13.12 0.625 13.28 3.28 ;
      RECT 15.04 0.625 15.2 1.28 ;
      RECT 15.04 1.28 15.2 3.28 ;
      RECT 15.2 1.12 16.48 1.28 ;
      RECT 16.43 1.8 16.69 1.96 ;
      RECT 16.48 1.12 16.64 1.8 ;
      RECT 6.4 0.5 6.56 1.28 ;
      RECT 5.44 0.5 5.6 1.28 ;
      RECT 34.24 0.6 34.4 2.14 ;
      RECT 34.24 2.14 34.4 3.18 ;
      RECT 34.4 2.14 36.095 2.3 ;
      RECT 36.095 2.055 36.32 2.3 ;
      RECT 36.32 2.055 36.385 2.265 ;
      RECT 38.495 2.055 38.785 2.265 ;
      RECT 38.51 2.265 38.77 2.3 ;
      RECT 38.56 2.3 38.72 2.64 ;
      RECT 40.415 2.055 40.705 2.14 ;
      RECT 40.415 2.14 43.04 2.265 ;
      RECT 40.48 2.265 43.04 2.3 ;
      RECT 42.88 1.12 43.04 2.14 ;
      RECT 42.88 2.3 43.04 3.32 ;
      RECT 43.04 1.12 44.53 1.28 ;
      RECT 27.95 1.8 28.48 1.96 ;
      RECT 28.48 1.46 28.64 1.96 ;
      RECT 28.64 1.46 28.895 1.62 ;
      RECT 28.895 1.235 29.185 1.445 ;
      RECT 28.895 1.445 29.12 1.62 ;
      RECT 34.655 1.235 34.945 1.445 ;
      RECT 34.67 1.12 34.93 1.235 ;
      RECT 38.015 1.235 38.08 1.445 ;
      RECT 38.08 0.6 38.24 1.235 ;
      RECT 38.08 1.235 38.305 1.62 ;
      RECT 38.08 1.62 38.24 3.18 ;
      RECT 38.305 1.46 39.2 1.62 ;
      RECT 39.04 1.62 39.2 1.96 ;
      RECT 39.2 1.8 39.47 1.96 ;
      RECT 39.47 1.8 39.68 2.14 ;
      RECT 39.47 2.14 39.73 2.3 ;
      RECT 38.51 1.12 40 1.28 ;
      RECT 40 1.12 40.16 1.62 ;
      RECT 40 1.62 40.16 3.32 ;
      RECT 40.16 1.46 42.335 1.62 ;
      RECT 42.335 1.46 42.56 1.855 ;
      RECT 42.56 1.645 42.625 1.855 ;
      RECT 43.295 1.645 43.585 1.855 ;
      RECT 43.36 1.855 43.585 1.96 ;
      RECT 43.585 1.8 44.255 1.96 ;
      RECT 44.255 1.8 44.48 2.055 ;
      RECT 44.255 2.055 44.545 2.265 ;
      RECT 44.27 2.265 44.53 2.3 ;
      RECT 46.655 2.055 46.945 2.14 ;
      RECT 46.655 2.14 48.64 2.265 ;
      RECT 46.72 2.265 48.64 2.3 ;
      RECT 48.64 0.6 48.8 3.18 ;
      RECT 43.31 2.14 43.84 2.3 ;
      RECT 43.84 2.14 44 2.48 ;
      RECT 43.84 2.48 44.8 2.64 ;
      RECT 44.8 0.6 44.96 0.78 ;
      RECT 44.8 0.78 45.215 0.94 ;
      RECT 44.8 0.94 44.96 3.18 ;
      RECT 45.215 0.415 45.505 0.625 ;
      RECT 45.215 0.625 45.44 0.94 ;
      RECT 48.095 0.415 48.385 0.625 ;
      RECT 48.11 1.12 48.37 1.28 ;
      RECT 48.16 0.625 48.32 1.12 ;
      RECT 23.68 2.48 23.84 3.275 ;
      RECT 8.32 2.48 10.24 2.64 ;
      RECT 8.32 2.64 8.48 3.18 ;
      RECT 10.175 2.875 10.465 3.085 ;
      RECT 10.24 0.5 10.4 2.875 ;
      RECT 10.24 3.085 10.4 3.18 ;
      RECT 31.775 2.875 32.065 3.085 ;
      RECT 31.79 1.8 32.05 1.96 ;
      RECT 31.84 1.96 32 2.875 ;
      RECT 33.695 2.875 33.985 3.085 ;
      RECT 33.71 2.14 33.97 2.3 ;
      RECT 33.76 2.3 33.92 2.875 ;
      RECT 37.535 2.875 37.825 3.085 ;
      RECT 37.55 2.14 37.81 2.3 ;
      RECT 37.6 2.3 37.76 2.875 ;
      RECT 45.215 2.875 45.505 3.085 ;
      RECT 45.23 2.14 45.49 2.3 ;
      RECT 45.28 2.3 45.44 2.875 ;
      RECT 49.055 2.875 49.345 3.085 ;
      RECT 49.07 2.14 49.33 2.3 ;
      RECT 49.12 2.3 49.28 2.875 ;
      RECT 53.855 2.875 54.145 3.085 ;
      RECT 53.87 1.8 54.13 1.96 ;
      RECT 53.92 1.96 54.08 2.875 ;
      RECT 31.295 1.645 31.585 1.855 ;
      RECT 31.36 0.5 31.52 1.645 ;
      RECT 31.36 1.855 31.52 3.28 ;
      RECT 33.695 1.645 33.985 1.855 ;
      RECT 33.71 1.12 33.97 1.28 ;
      RECT 33.76 1.28 33.92 1.645 ;
      RECT 35.135 1.645 35.2 1.855 ;
      RECT 35.2 1.46 35.425 1.855 ;
      RECT 35.425 1.46 37.55 1.62 ;
      RECT 37.55 1.12 37.81 1.28 ;
      RECT 37.55 1.28 37.76 1.62 ;
      RECT 45.23 1.12 45.49 1.28 ;
      RECT 45.28 1.28 45.49 1.62 ;
      RECT 45.49 1.46 46.175 1.62 ;
      RECT 46.175 1.46 46.4 1.855 ;
      RECT 46.4 1.645 46.465 1.855 ;
      RECT 49.055 1.645 49.345 1.855 ;
      RECT 49.07 1.12 49.33 1.28 ;
      RECT 49.12 1.28 49.28 1.645 ;
      RECT 54.335 1.645 54.625 1.855 ;
      RECT 54.4 0.5 54.56 1.645 ;
      RECT 54.4 1.855 54.56 3.28 ;
      RECT 9.28 0.5 9.44 1.28 ;
      RECT 23.2 0.65 23.36 1.28 ;
      RECT 24.64 0.65 24.8 0.78 ;
      RECT 24.64 0.78 25.055 0.94 ;
      RECT 24.64 0.94 24.8 3.275 ;
      RECT 24.8 1.46 26.29 1.62 ;
      RECT 25.055 0.415 25.345 0.625 ;
      RECT 25.055 0.625 25.28 0.94 ;
      RECT 29.855 0.415 30.145 0.625 ;
      RECT 29.855 2.055 30.145 2.265 ;
      RECT 29.92 0.625 30.08 2.055 ;
      RECT 32.255 2.055 32.545 2.265 ;
      RECT 32.32 1.8 32.545 2.055 ;
      RECT 32.545 1.8 33.28 1.96 ;
      RECT 33.23 1.12 33.49 1.28 ;
      RECT 33.28 1.28 33.44 1.96 ;
      RECT 25.07 2.14 26.56 2.3 ;
      RECT 26.495 0.825 26.785 1.035 ;
      RECT 26.56 0.5 26.72 0.825 ;
      RECT 26.56 1.035 26.72 3.2 ;
      RECT 37.055 0.825 37.345 1.035 ;
      RECT 37.07 1.035 37.33 1.28 ;
      RECT 45.695 0.825 45.985 1.035 ;
      RECT 45.71 1.035 45.97 1.28 ;
      RECT 50.975 0.825 51.265 1.035 ;
      RECT 50.99 1.035 51.25 1.28 ;
      RECT 49.55 1.12 49.81 1.28 ;
      RECT 49.6 1.28 49.76 1.8 ;
      RECT 49.6 1.8 51.52 1.96 ;
      RECT 51.52 0.5 51.68 3.22 ;
    LAYER Metal2 ;
      RECT 2.015 2.47 15.745 2.67 ;
      RECT 15.935 1.65 21.505 1.85 ;
      RECT 17.855 2.47 53.185 2.67 ;
      RECT 29.375 1.65 30.625 1.85 ;
      RECT 30.815 0.42 35.905 0.62 ;
      RECT 47.615 1.24 52.705 1.44 ;
      RECT 7.295 1.24 11.425 1.44 ;
      RECT 11.135 0.83 11.425 1.24 ;
      RECT 11.425 0.83 21.505 1.03 ;
      RECT 16.895 0.42 24.385 0.62 ;
      RECT 36.095 2.06 40.705 2.26 ;
      RECT 28.895 1.24 38.305 1.44 ;
      RECT 42.335 1.65 43.585 1.85 ;
      RECT 44.255 2.06 46.945 2.26 ;
      RECT 45.215 0.42 48.385 0.62 ;
      RECT 10.175 2.88 54.145 3.08 ;
      RECT 31.295 1.65 35.425 1.85 ;
      RECT 46.175 1.65 54.625 1.85 ;
      RECT 25.055 0.42 30.145 0.62 ;
      RECT 29.855 2.06 32.545 2.26 ;
      RECT 26.495 0.83 51.265 1.03 ;
  END
END dice_ddff_1

END LIBRARY
