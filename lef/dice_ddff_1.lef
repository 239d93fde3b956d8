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
  SIZE 57.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.44 0.625 29.6 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.47 1.8 16.69 1.96 ;
        RECT 15.52 1.12 15.68 1.8 ;
        RECT 15.52 1.96 15.68 2.3 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.55 1.8 25.81 1.96 ;
        RECT 25.6 0.78 25.76 1.8 ;
        RECT 25.6 1.96 25.76 2.3 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 57.12 4 ;
        RECT 1.6 3.02 1.76 3.56 ;
        RECT 4.48 3.02 4.64 3.56 ;
        RECT 11.2 2.92 11.36 3.56 ;
        RECT 14.08 3.02 14.24 3.56 ;
        RECT 16 3.02 16.16 3.56 ;
        RECT 17.92 3.015 18.08 3.56 ;
        RECT 20.8 3.02 20.96 3.56 ;
        RECT 23.68 3.02 23.84 3.56 ;
        RECT 24.64 2.91 24.8 3.56 ;
        RECT 27.52 2.94 27.68 3.56 ;
        RECT 30.4 3.015 30.56 3.56 ;
        RECT 34.24 2.92 34.4 3.56 ;
        RECT 38.08 2.92 38.24 3.56 ;
        RECT 40.96 3.02 41.12 3.56 ;
        RECT 45.76 3.02 45.92 3.56 ;
        RECT 48.64 2.92 48.8 3.56 ;
        RECT 52.48 2.92 52.64 3.56 ;
        RECT 55.36 3.02 55.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 57.12 0.22 ;
        RECT 1.6 0.22 1.76 0.76 ;
        RECT 4.48 0.22 4.64 0.76 ;
        RECT 10.24 0.22 10.4 0.76 ;
        RECT 14.08 0.22 14.24 0.76 ;
        RECT 16 0.22 16.16 0.885 ;
        RECT 17.92 0.22 18.08 0.76 ;
        RECT 20.8 0.22 20.96 0.76 ;
        RECT 23.68 0.22 23.84 0.91 ;
        RECT 27.52 0.22 27.68 0.76 ;
        RECT 30.4 0.22 30.56 0.885 ;
        RECT 34.24 0.22 34.4 0.86 ;
        RECT 37.12 0.22 37.28 0.76 ;
        RECT 38.08 0.22 38.24 0.86 ;
        RECT 40.96 0.22 41.12 0.76 ;
        RECT 45.76 0.22 45.92 0.76 ;
        RECT 48.64 0.22 48.8 0.86 ;
        RECT 49.6 0.22 49.76 0.76 ;
        RECT 52.48 0.22 52.64 0.86 ;
        RECT 55.36 0.22 55.52 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 22.72 0.5 22.88 2.14 ;
      RECT 22.72 2.14 22.88 3.28 ;
      RECT 22.88 2.14 24.59 2.3 ;
      RECT 24.59 1.8 24.85 1.96 ;
      RECT 24.59 1.96 24.8 2.3 ;
      RECT 0.64 0.5 0.8 2.48 ;
      RECT 0.64 2.48 2.015 2.64 ;
      RECT 0.64 2.64 0.8 3.28 ;
      RECT 2.015 2.465 2.305 2.675 ;
      RECT 17.375 2.465 17.665 2.48 ;
      RECT 17.375 2.48 17.665 2.675 ;
      RECT 17.665 2.48 18.08 2.64 ;
      RECT 17.855 1.645 18.145 1.855 ;
      RECT 17.92 1.855 18.08 2.48 ;
      RECT 23.135 1.645 23.425 1.855 ;
      RECT 23.2 1.855 23.425 1.96 ;
      RECT 23.425 1.8 24.37 1.96 ;
      RECT 19.775 2.465 20.065 2.675 ;
      RECT 19.84 0.5 20 2.465 ;
      RECT 19.84 2.675 20 3.28 ;
      RECT 20 1.8 21.49 1.96 ;
      RECT 30.815 2.465 31.105 2.675 ;
      RECT 30.83 1.8 31.09 1.96 ;
      RECT 30.88 1.96 31.04 2.465 ;
      RECT 34.655 2.465 34.945 2.675 ;
      RECT 34.67 2.14 34.93 2.465 ;
      RECT 38.495 2.465 38.785 2.675 ;
      RECT 38.51 2.14 38.77 2.465 ;
      RECT 48.095 2.465 48.385 2.675 ;
      RECT 48.11 2.14 48.37 2.465 ;
      RECT 51.935 2.465 52.225 2.675 ;
      RECT 51.95 2.14 52.21 2.465 ;
      RECT 54.815 2.465 55.105 2.675 ;
      RECT 54.83 1.8 55.09 1.96 ;
      RECT 54.88 1.96 55.04 2.465 ;
      RECT 21.76 0.5 21.92 3.28 ;
      RECT 21.92 1.8 22.45 1.96 ;
      RECT 31.295 1.645 31.585 1.855 ;
      RECT 31.36 0.5 31.52 1.645 ;
      RECT 31.36 1.855 31.52 3.28 ;
      RECT 32.255 1.645 32.545 1.855 ;
      RECT 32.32 0.78 32.735 0.94 ;
      RECT 32.32 0.94 32.48 1.645 ;
      RECT 32.735 0.415 33.025 0.625 ;
      RECT 32.735 0.625 32.96 0.94 ;
      RECT 33.695 0.415 33.985 0.625 ;
      RECT 33.76 0.625 33.92 1.28 ;
      RECT 33.92 1.12 34.93 1.28 ;
      RECT 37.535 0.415 37.825 0.625 ;
      RECT 37.6 0.625 37.76 1.28 ;
      RECT 37.76 1.12 38.77 1.28 ;
      RECT 48.11 1.12 49.535 1.28 ;
      RECT 49.535 1.12 49.76 1.235 ;
      RECT 49.535 1.235 49.825 1.445 ;
      RECT 51.935 1.235 52.225 1.445 ;
      RECT 51.95 1.12 52.21 1.235 ;
      RECT 54.335 1.235 54.625 1.445 ;
      RECT 54.4 0.5 54.56 1.235 ;
      RECT 54.4 1.445 54.56 3.28 ;
      RECT 3.95 1.46 9.215 1.62 ;
      RECT 9.215 1.235 9.44 1.62 ;
      RECT 9.44 1.235 9.505 1.445 ;
      RECT 10.175 1.235 10.24 1.445 ;
      RECT 10.24 1.235 10.465 1.62 ;
      RECT 10.465 1.46 11.89 1.62 ;
      RECT 13.055 0.825 13.345 1.035 ;
      RECT 13.055 1.235 13.345 1.445 ;
      RECT 13.12 0.5 13.28 0.825 ;
      RECT 13.12 1.035 13.28 1.235 ;
      RECT 13.12 1.445 13.28 3.28 ;
      RECT 23.135 0.825 23.425 1.035 ;
      RECT 23.2 1.035 23.425 1.28 ;
      RECT 23.425 1.12 24.64 1.28 ;
      RECT 24.64 1.12 24.8 1.46 ;
      RECT 24.64 1.46 25.28 1.62 ;
      RECT 25.07 1.62 25.28 1.8 ;
      RECT 25.07 1.8 25.33 1.96 ;
      RECT 2.99 1.12 3.52 1.28 ;
      RECT 3.52 0.5 3.68 3.28 ;
      RECT 1.07 1.8 2.56 1.96 ;
      RECT 2.56 0.5 2.72 3.28 ;
      RECT 18.815 0.415 19.105 0.625 ;
      RECT 18.88 0.625 19.04 3.275 ;
      RECT 19.04 1.46 19.57 1.62 ;
      RECT 26.015 0.415 26.305 0.625 ;
      RECT 26.03 1.8 26.29 1.96 ;
      RECT 26.08 0.625 26.24 1.8 ;
      RECT 5.44 2.48 5.6 3.32 ;
      RECT 5.6 2.48 9.76 2.64 ;
      RECT 9.28 0.44 9.44 0.94 ;
      RECT 9.44 0.78 9.92 0.94 ;
      RECT 9.76 0.94 9.92 2.64 ;
      RECT 9.92 2.14 10.93 2.3 ;
      RECT 13.55 1.8 15.04 1.96 ;
      RECT 15.04 0.625 15.2 3.28 ;
      RECT 16.96 0.625 17.12 1.28 ;
      RECT 16.96 1.28 17.12 3.28 ;
      RECT 17.12 1.12 18.4 1.28 ;
      RECT 18.35 1.8 18.61 1.96 ;
      RECT 18.4 1.12 18.56 1.8 ;
      RECT 8.32 0.5 8.48 1.28 ;
      RECT 7.36 0.5 7.52 1.28 ;
      RECT 6.4 0.5 6.56 1.28 ;
      RECT 5.44 0.5 5.6 1.28 ;
      RECT 36.16 0.6 36.32 2.14 ;
      RECT 36.16 2.14 36.32 3.18 ;
      RECT 36.32 2.14 38.015 2.3 ;
      RECT 38.015 2.055 38.24 2.3 ;
      RECT 38.24 2.055 38.305 2.265 ;
      RECT 40.415 2.055 40.705 2.265 ;
      RECT 40.43 2.265 40.69 2.3 ;
      RECT 40.48 2.3 40.64 2.64 ;
      RECT 42.335 2.055 42.625 2.14 ;
      RECT 42.335 2.14 44.96 2.265 ;
      RECT 42.4 2.265 44.96 2.3 ;
      RECT 44.8 1.12 44.96 2.14 ;
      RECT 44.8 2.3 44.96 3.32 ;
      RECT 44.96 1.12 46.45 1.28 ;
      RECT 29.87 1.8 30.4 1.96 ;
      RECT 30.4 1.46 30.56 1.96 ;
      RECT 30.56 1.46 30.815 1.62 ;
      RECT 30.815 1.235 31.105 1.445 ;
      RECT 30.815 1.445 31.04 1.62 ;
      RECT 36.575 1.235 36.865 1.445 ;
      RECT 36.59 1.12 36.85 1.235 ;
      RECT 39.935 1.235 40 1.445 ;
      RECT 40 0.6 40.16 1.235 ;
      RECT 40 1.235 40.225 1.62 ;
      RECT 40 1.62 40.16 3.18 ;
      RECT 40.225 1.46 41.12 1.62 ;
      RECT 40.96 1.62 41.12 1.96 ;
      RECT 41.12 1.8 41.39 1.96 ;
      RECT 41.39 1.8 41.6 2.14 ;
      RECT 41.39 2.14 41.65 2.3 ;
      RECT 40.43 1.12 41.92 1.28 ;
      RECT 41.92 1.12 42.08 1.62 ;
      RECT 41.92 1.62 42.08 3.32 ;
      RECT 42.08 1.46 44.255 1.62 ;
      RECT 44.255 1.46 44.48 1.855 ;
      RECT 44.48 1.645 44.545 1.855 ;
      RECT 45.215 1.645 45.505 1.855 ;
      RECT 45.28 1.855 45.505 1.96 ;
      RECT 45.505 1.8 46.175 1.96 ;
      RECT 46.175 1.8 46.4 2.055 ;
      RECT 46.175 2.055 46.465 2.265 ;
      RECT 46.19 2.265 46.45 2.3 ;
      RECT 48.575 2.055 48.865 2.14 ;
      RECT 48.575 2.14 50.56 2.265 ;
      RECT 48.64 2.265 50.56 2.3 ;
      RECT 50.56 0.6 50.72 3.18 ;
      RECT 45.23 2.14 45.76 2.3 ;
      RECT 45.76 2.14 45.92 2.48 ;
      RECT 45.76 2.48 46.72 2.64 ;
      RECT 46.72 0.6 46.88 0.78 ;
      RECT 46.72 0.78 47.135 0.94 ;
      RECT 46.72 0.94 46.88 3.18 ;
      RECT 47.135 0.415 47.425 0.625 ;
      RECT 47.135 0.625 47.36 0.94 ;
      RECT 50.015 0.415 50.305 0.625 ;
      RECT 50.03 1.12 50.29 1.28 ;
      RECT 50.08 0.625 50.24 1.12 ;
      RECT 25.6 2.48 25.76 3.275 ;
      RECT 10.24 2.48 12.16 2.64 ;
      RECT 10.24 2.64 10.4 3.18 ;
      RECT 12.095 2.875 12.385 3.085 ;
      RECT 12.16 0.5 12.32 2.875 ;
      RECT 12.16 3.085 12.32 3.18 ;
      RECT 33.695 2.875 33.985 3.085 ;
      RECT 33.71 1.8 33.97 1.96 ;
      RECT 33.76 1.96 33.92 2.875 ;
      RECT 35.615 2.875 35.905 3.085 ;
      RECT 35.63 2.14 35.89 2.3 ;
      RECT 35.68 2.3 35.84 2.875 ;
      RECT 39.455 2.875 39.745 3.085 ;
      RECT 39.47 2.14 39.73 2.3 ;
      RECT 39.52 2.3 39.68 2.875 ;
      RECT 47.135 2.875 47.425 3.085 ;
      RECT 47.15 2.14 47.41 2.3 ;
      RECT 47.2 2.3 47.36 2.875 ;
      RECT 50.975 2.875 51.265 3.085 ;
      RECT 50.99 2.14 51.25 2.3 ;
      RECT 51.04 2.3 51.2 2.875 ;
      RECT 55.775 2.875 56.065 3.085 ;
      RECT 55.79 1.8 56.05 1.96 ;
      RECT 55.84 1.96 56 2.875 ;
      RECT 33.215 1.645 33.505 1.855 ;
      RECT 33.28 0.5 33.44 1.645 ;
      RECT 33.28 1.855 33.44 3.28 ;
      RECT 35.615 1.645 35.905 1.855 ;
      RECT 35.63 1.12 35.89 1.28 ;
      RECT 35.68 1.28 35.84 1.645 ;
      RECT 37.055 1.645 37.12 1.855 ;
      RECT 37.12 1.46 37.345 1.855 ;
      RECT 37.345 1.46 39.47 1.62 ;
      RECT 39.47 1.12 39.73 1.28 ;
      RECT 39.47 1.28 39.68 1.62 ;
      RECT 47.15 1.12 47.41 1.28 ;
      RECT 47.2 1.28 47.41 1.62 ;
      RECT 47.41 1.46 48.095 1.62 ;
      RECT 48.095 1.46 48.32 1.855 ;
      RECT 48.32 1.645 48.385 1.855 ;
      RECT 50.975 1.645 51.265 1.855 ;
      RECT 50.99 1.12 51.25 1.28 ;
      RECT 51.04 1.28 51.2 1.645 ;
      RECT 56.255 1.645 56.545 1.855 ;
      RECT 56.32 0.5 56.48 1.645 ;
      RECT 56.32 1.855 56.48 3.28 ;
      RECT 11.2 0.5 11.36 1.28 ;
      RECT 25.12 0.65 25.28 1.28 ;
      RECT 26.56 0.65 26.72 0.78 ;
      RECT 26.56 0.78 26.975 0.94 ;
      RECT 26.56 0.94 26.72 3.275 ;
      RECT 26.72 1.46 28.21 1.62 ;
      RECT 26.975 0.415 27.265 0.625 ;
      RECT 26.975 0.625 27.2 0.94 ;
      RECT 31.775 0.415 32.065 0.625 ;
      RECT 31.775 2.055 32.065 2.265 ;
      RECT 31.84 0.625 32 2.055 ;
      RECT 34.175 2.055 34.465 2.265 ;
      RECT 34.24 1.8 34.465 2.055 ;
      RECT 34.465 1.8 35.2 1.96 ;
      RECT 35.15 1.12 35.41 1.28 ;
      RECT 35.2 1.28 35.36 1.96 ;
      RECT 26.99 2.14 28.48 2.3 ;
      RECT 28.415 0.825 28.705 1.035 ;
      RECT 28.48 0.5 28.64 0.825 ;
      RECT 28.48 1.035 28.64 3.2 ;
      RECT 38.975 0.825 39.265 1.035 ;
      RECT 38.99 1.035 39.25 1.28 ;
      RECT 47.615 0.825 47.905 1.035 ;
      RECT 47.63 1.035 47.89 1.28 ;
      RECT 52.895 0.825 53.185 1.035 ;
      RECT 52.91 1.035 53.17 1.28 ;
      RECT 51.47 1.12 51.73 1.28 ;
      RECT 51.52 1.28 51.68 1.8 ;
      RECT 51.52 1.8 53.44 1.96 ;
      RECT 53.44 0.5 53.6 3.22 ;
    LAYER Metal2 ;
      RECT 2.015 2.47 17.665 2.67 ;
      RECT 17.855 1.65 23.425 1.85 ;
      RECT 19.775 2.47 55.105 2.67 ;
      RECT 31.295 1.65 32.545 1.85 ;
      RECT 32.735 0.42 37.825 0.62 ;
      RECT 49.535 1.24 54.625 1.44 ;
      RECT 9.215 1.24 13.345 1.44 ;
      RECT 13.055 0.83 13.345 1.24 ;
      RECT 13.345 0.83 23.425 1.03 ;
      RECT 18.815 0.42 26.305 0.62 ;
      RECT 38.015 2.06 42.625 2.26 ;
      RECT 30.815 1.24 40.225 1.44 ;
      RECT 44.255 1.65 45.505 1.85 ;
      RECT 46.175 2.06 48.865 2.26 ;
      RECT 47.135 0.42 50.305 0.62 ;
      RECT 12.095 2.88 56.065 3.08 ;
      RECT 33.215 1.65 37.345 1.85 ;
      RECT 48.095 1.65 56.545 1.85 ;
      RECT 26.975 0.42 32.065 0.62 ;
      RECT 31.775 2.06 34.465 2.26 ;
      RECT 28.415 0.83 53.185 1.03 ;
  END
END dice_ddff_1

END LIBRARY
