VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# celab13 lab cells, written by bin/celab lef from build/gds (do not edit)

SITE celab_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.62 ;
END celab_hv_site

MACRO celab_alarm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_alarm_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.38 1.56 2.64 1.97 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.56 0.5 1.97 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.22 0.89 1.81 ;
        RECT 0.34 1.04 0.5 1.22 ;
        RECT 0.29 0.88 0.55 1.04 ;
        RECT 0.34 1.22 0.68 1.38 ;
        RECT 0.8 2.31 1.06 3.09 ;
        RECT 0.73 1.97 0.89 2.15 ;
        RECT 0.73 2.15 1.06 2.31 ;
        RECT 0.68 1.81 1.55 1.97 ;
        RECT 1.55 1.76 1.81 1.97 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.58 1.33 1.63 ;
        RECT 1.07 1.42 1.99 1.58 ;
        RECT 2.2 1.22 2.54 1.38 ;
        RECT 2.38 1.04 2.54 1.22 ;
        RECT 2.33 0.88 2.59 1.04 ;
        RECT 1.99 1.22 2.2 1.97 ;
        RECT 1.82 2.15 1.99 3.09 ;
        RECT 1.99 1.97 2.15 2.31 ;
        RECT 1.99 2.31 2.08 3.09 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 3.09 0.5 3.56 ;
        RECT 0.29 2.15 0.55 3.09 ;
        RECT 1.36 3.09 1.52 3.56 ;
        RECT 1.31 2.15 1.57 3.09 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.38 3.09 2.54 3.56 ;
        RECT 2.33 2.15 2.59 3.09 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.04 1.52 1.24 ;
        RECT 1.31 0.88 1.57 1.04 ;
        RECT 1.36 0.22 1.52 0.88 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.69 1.06 1.04 ;
      RECT 1.82 0.69 2.08 1.04 ;
  END
END celab_alarm_1

MACRO celab_alarm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_alarm_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4524 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.785 1.7 5.065 1.86 ;
        RECT 4.225 1.12 5.065 1.7 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4524 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.12 1.055 1.7 ;
        RECT 0.215 1.7 1.495 1.86 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0412 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 0.765 1.495 1.36 ;
        RECT 0.725 2.2 0.985 2.65 ;
        RECT 1.795 1.52 1.955 2.04 ;
        RECT 1.235 1.36 3.145 1.52 ;
        RECT 1.745 1.115 2.005 1.36 ;
        RECT 1.745 2.04 2.005 2.65 ;
        RECT 0.725 2.04 1.745 2.2 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0412 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.275 2.2 3.535 2.65 ;
        RECT 4.295 2.04 4.555 2.65 ;
        RECT 3.275 1.86 3.535 2.2 ;
        RECT 3.535 2.04 4.295 2.2 ;
        RECT 2.135 1.7 3.535 1.86 ;
        RECT 3.485 1.36 4.045 1.52 ;
        RECT 3.325 1.36 3.485 1.7 ;
        RECT 3.785 0.765 4.045 1.36 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 2.47 0.475 3.56 ;
        RECT 1.235 2.47 1.495 3.56 ;
        RECT 2.255 2.47 2.515 3.56 ;
        RECT 2.765 2.47 3.025 3.56 ;
        RECT 3.785 2.47 4.045 3.56 ;
        RECT 0 3.56 5.28 4 ;
        RECT 4.805 2.47 5.065 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.22 0.475 0.935 ;
        RECT 2.255 0.22 2.515 0.935 ;
        RECT 2.765 0.22 3.025 0.935 ;
        RECT 4.805 0.22 5.065 0.935 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.725 0.4 0.985 0.935 ;
      RECT 1.745 0.4 2.005 0.935 ;
      RECT 3.275 0.4 3.535 0.935 ;
      RECT 4.295 0.4 4.555 0.935 ;
  END
END celab_alarm_2

MACRO celab_alarm_hv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_alarm_hv_1 0 0 ;
  SIZE 3.84 BY 4.62 ;
  SYMMETRY X Y ;
  SITE celab_hv_site ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.999 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.43 3.315 1.73 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.999 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.43 0.825 1.73 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.814 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.25 0.34 2.07 ;
        RECT 0.34 1.91 2.465 2.07 ;
        RECT 0.13 0.65 0.39 1.25 ;
        RECT 1.01 2.07 1.17 2.63 ;
        RECT 0.13 1.43 0.18 1.73 ;
        RECT 0.96 2.63 1.22 3.97 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.814 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.62 2.63 2.88 3.97 ;
        RECT 2.67 2.41 2.83 2.63 ;
        RECT 1.375 2.25 3.5 2.41 ;
        RECT 3.66 1.43 3.71 1.73 ;
        RECT 3.5 1.25 3.66 2.41 ;
        RECT 3.45 0.65 3.71 1.25 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.97 0.34 4.4 ;
        RECT 0.13 2.63 0.39 3.97 ;
        RECT 1.84 3.97 2 4.4 ;
        RECT 1.79 2.63 2.05 3.97 ;
        RECT 0 4.4 3.84 4.84 ;
        RECT 3.5 3.97 3.66 4.4 ;
        RECT 3.45 2.63 3.71 3.97 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.65 2.05 1.25 ;
        RECT 1.84 0.22 2 0.65 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.96 0.65 1.22 1.25 ;
      RECT 2.62 0.65 2.88 1.25 ;
  END
END celab_alarm_hv_1

MACRO celab_antenna_1
  CLASS CORE ANTENNACELL ;
  ORIGIN 0 0 ;
  FOREIGN celab_antenna_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2809 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 0.43 1.205 0.82 ;
    END
  END A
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
        RECT 0.255 0.22 0.415 1.17 ;
        RECT 0.255 1.17 1.505 1.33 ;
        RECT 1.505 0.22 1.665 1.33 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END celab_antenna_1

MACRO celab_arbiter_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_arbiter_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.56 0.5 1.97 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.38 1.56 2.64 1.97 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.58 1.33 1.63 ;
        RECT 1.07 1.42 1.99 1.58 ;
        RECT 2.2 1.22 2.54 1.38 ;
        RECT 2.38 1.04 2.54 1.22 ;
        RECT 2.33 0.88 2.59 1.04 ;
        RECT 1.99 1.22 2.2 1.97 ;
        RECT 1.82 2.15 1.99 3.09 ;
        RECT 1.99 1.97 2.15 2.31 ;
        RECT 1.99 2.31 2.08 3.09 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.22 0.89 1.81 ;
        RECT 0.34 1.04 0.5 1.22 ;
        RECT 0.29 0.88 0.55 1.04 ;
        RECT 0.34 1.22 0.68 1.38 ;
        RECT 0.8 2.31 1.06 3.09 ;
        RECT 0.73 1.97 0.89 2.15 ;
        RECT 0.73 2.15 1.06 2.31 ;
        RECT 0.68 1.81 1.55 1.97 ;
        RECT 1.55 1.76 1.81 1.97 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 3.09 0.5 3.56 ;
        RECT 0.29 2.15 0.55 3.09 ;
        RECT 1.36 3.09 1.52 3.56 ;
        RECT 1.31 2.15 1.57 3.09 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.38 3.09 2.54 3.56 ;
        RECT 2.33 2.15 2.59 3.09 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.04 1.52 1.24 ;
        RECT 1.31 0.88 1.57 1.04 ;
        RECT 1.36 0.22 1.52 0.88 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.69 1.06 1.04 ;
      RECT 1.82 0.69 2.08 1.04 ;
  END
END celab_arbiter_1

MACRO celab_arbstage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_arbstage_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 1.405 2.24 1.755 ;
        RECT 6.1 1.405 6.36 1.755 ;
      LAYER Metal2 ;
        RECT 2.01 1.405 2.21 2.505 ;
        RECT 2.01 2.505 7.11 2.705 ;
        RECT 6.13 1.405 6.33 2.505 ;
      LAYER Via1 ;
        RECT 2.015 1.455 2.205 1.645 ;
        RECT 6.135 1.455 6.325 1.645 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.76 1.405 3.02 1.755 ;
        RECT 6.88 1.405 7.14 1.755 ;
      LAYER Metal2 ;
        RECT 2.79 1.195 2.99 1.695 ;
        RECT 6.91 0.995 7.11 1.695 ;
        RECT 2.01 0.995 6.91 1.195 ;
      LAYER Via1 ;
        RECT 2.795 1.455 2.985 1.645 ;
        RECT 6.915 1.455 7.105 1.645 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.665 1.405 3.925 1.755 ;
    END
  END C
  PIN XA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.71 0.36 1.21 ;
        RECT 0.36 2.87 0.52 3.16 ;
        RECT 0.31 2.37 0.57 2.87 ;
        RECT 0.52 0.71 0.57 1.21 ;
        RECT 0.36 0.61 0.52 2.37 ;
    END
  END XA
  PIN XB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.55 0.71 8.6 1.21 ;
        RECT 8.6 2.87 8.76 3.16 ;
        RECT 8.55 2.37 8.81 2.87 ;
        RECT 8.76 0.71 8.81 1.21 ;
        RECT 8.6 0.61 8.76 2.37 ;
    END
  END XB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 2.87 1.03 3.56 ;
        RECT 0.82 2.37 1.08 2.87 ;
        RECT 0.87 2.275 1.03 2.37 ;
        RECT 1.89 2.87 2.05 3.56 ;
        RECT 1.89 2.275 2.05 2.37 ;
        RECT 1.84 2.37 2.12 2.87 ;
        RECT 3.97 2.87 4.13 3.56 ;
        RECT 3.92 2.37 4.18 2.87 ;
        RECT 3.97 2.275 4.13 2.37 ;
        RECT 4.99 2.87 5.15 3.56 ;
        RECT 4.94 2.37 5.2 2.87 ;
        RECT 4.99 2.275 5.15 2.37 ;
        RECT 7.07 2.87 7.23 3.56 ;
        RECT 7 2.37 7.28 2.87 ;
        RECT 7.07 2.275 7.23 2.37 ;
        RECT 0 3.56 9.12 4 ;
        RECT 8.09 2.87 8.25 3.56 ;
        RECT 8.04 2.37 8.3 2.87 ;
        RECT 8.09 2.275 8.25 2.37 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 0.71 1.08 1.21 ;
        RECT 0.87 0.22 1.03 0.71 ;
        RECT 1.33 0.71 1.59 1.21 ;
        RECT 1.38 0.22 1.54 0.71 ;
        RECT 3.41 0.71 3.67 1.21 ;
        RECT 3.46 0.22 3.62 0.71 ;
        RECT 3.92 0.71 4.18 1.21 ;
        RECT 3.97 0.22 4.13 0.71 ;
        RECT 4.94 0.71 5.2 1.21 ;
        RECT 4.99 0.22 5.15 0.71 ;
        RECT 5.45 0.71 5.71 1.21 ;
        RECT 5.5 0.22 5.66 0.71 ;
        RECT 7.53 0.71 7.79 1.21 ;
        RECT 7.58 0.22 7.74 0.71 ;
        RECT 8.04 0.71 8.3 1.21 ;
        RECT 8.09 0.22 8.25 0.71 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.84 0.71 2.12 1.21 ;
      RECT 2.88 0.71 3.16 1.21 ;
      RECT 5.96 0.71 6.24 1.21 ;
      RECT 7 0.71 7.28 1.21 ;
      RECT 1.45 1.405 1.71 1.755 ;
      RECT 5.195 1.405 5.455 1.755 ;
      RECT 7.41 1.405 7.67 1.755 ;
      RECT 1.355 2.87 1.565 3.16 ;
      RECT 1.33 2.37 1.59 2.87 ;
      RECT 1.38 2.275 1.54 2.37 ;
      RECT 2.395 2.87 2.605 3.16 ;
      RECT 2.37 2.37 2.63 2.87 ;
      RECT 2.42 2.275 2.58 2.37 ;
      RECT 0.7 1.405 0.96 1.935 ;
      RECT 2.88 2.37 3.16 2.87 ;
      RECT 2.93 2.87 3.09 3.16 ;
      RECT 2.93 1.935 3.09 2.37 ;
      RECT 0.7 1.935 2.93 2.095 ;
      RECT 2.42 1.21 2.58 1.935 ;
      RECT 2.37 0.71 2.63 1.21 ;
      RECT 2.42 0.61 2.58 0.71 ;
      RECT 3.435 2.87 3.645 3.16 ;
      RECT 3.41 2.37 3.67 2.87 ;
      RECT 3.46 2.275 3.62 2.37 ;
      RECT 4.48 2.87 4.64 3.16 ;
      RECT 4.43 2.37 4.69 2.87 ;
      RECT 4.48 1.21 4.64 2.37 ;
      RECT 4.43 0.71 4.69 1.21 ;
      RECT 4.455 0.54 4.665 0.71 ;
      RECT 5.475 2.87 5.685 3.16 ;
      RECT 5.45 2.37 5.71 2.87 ;
      RECT 5.5 2.275 5.66 2.37 ;
      RECT 6.54 1.21 6.7 1.935 ;
      RECT 6.49 0.71 6.75 1.21 ;
      RECT 6.54 0.61 6.7 0.71 ;
      RECT 6.03 2.87 6.19 3.16 ;
      RECT 5.96 2.37 6.24 2.87 ;
      RECT 6.19 1.935 8.16 2.095 ;
      RECT 6.03 1.935 6.19 2.37 ;
      RECT 8.16 1.405 8.42 2.095 ;
      RECT 6.515 2.87 6.725 3.16 ;
      RECT 6.49 2.37 6.75 2.87 ;
      RECT 6.54 2.275 6.7 2.37 ;
      RECT 7.555 2.87 7.765 3.16 ;
      RECT 7.53 2.37 7.79 2.87 ;
      RECT 7.58 2.275 7.74 2.37 ;
    LAYER Metal2 ;
      RECT 1.48 0.785 1.68 1.695 ;
      RECT 7.44 0.585 7.64 1.695 ;
      RECT 1.48 0.585 7.44 0.785 ;
      RECT 1.315 2.915 3.685 3.115 ;
      RECT 5.435 2.915 7.805 3.115 ;
    LAYER Via1 ;
      RECT 4.465 0.59 4.655 0.78 ;
      RECT 1.485 1.455 1.675 1.645 ;
      RECT 7.445 1.455 7.635 1.645 ;
      RECT 1.365 2.92 1.555 3.11 ;
      RECT 2.405 2.92 2.595 3.11 ;
      RECT 3.445 2.92 3.635 3.11 ;
      RECT 5.485 2.92 5.675 3.11 ;
      RECT 6.525 2.92 6.715 3.11 ;
      RECT 7.565 2.92 7.755 3.11 ;
  END
END celab_arbstage_1

MACRO celab_decap_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN celab_decap_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 2.13 0.4 3.56 ;
        RECT 0 3.56 1.44 4 ;
        RECT 1.04 1.63 1.3 3.56 ;
        RECT 0.87 1.47 1.3 1.63 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 0.22 1.3 1.26 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.14 0.22 0.4 1.76 ;
        RECT 0.14 1.76 0.65 1.92 ;
    END
  END VSS
END celab_decap_1

MACRO celab_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN celab_decap_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 2.13 0.4 3.56 ;
        RECT 0 3.56 1.92 4 ;
        RECT 1.52 1.31 1.78 3.56 ;
        RECT 1.35 1.15 1.78 1.31 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 0.22 1.78 0.94 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.14 0.22 0.4 1.76 ;
        RECT 0.14 1.76 1.13 1.92 ;
    END
  END VSS
END celab_decap_4

MACRO celab_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN celab_decap_8 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 2.13 0.4 3.56 ;
        RECT 0 3.56 3.36 4 ;
        RECT 2.96 1.31 3.22 3.56 ;
        RECT 2.79 1.15 3.22 1.31 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 0.22 3.22 0.94 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.14 0.22 0.4 1.76 ;
        RECT 0.14 1.76 2.57 1.92 ;
    END
  END VSS
END celab_decap_8

MACRO celab_glitch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_glitch_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.99 0.74 2.43 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1428 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.18 0.78 2.44 1.76 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.02 1.51 5.82 1.77 ;
        RECT 4.76 2.13 5.02 3.11 ;
        RECT 4.78 1.26 5.02 2.13 ;
        RECT 4.73 0.66 5.02 1.26 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 3.11 0.86 3.56 ;
        RECT 0.65 2.61 0.91 3.11 ;
        RECT 1.21 2.72 1.37 3.56 ;
        RECT 1.16 2.56 1.42 2.72 ;
        RECT 2.23 3 2.39 3.56 ;
        RECT 2.18 2.5 2.44 3 ;
        RECT 4.3 3.11 4.46 3.56 ;
        RECT 4.25 2.13 4.51 3.11 ;
        RECT 0 3.56 7.2 4 ;
        RECT 5.32 2.72 5.48 3.56 ;
        RECT 5.27 2.56 5.53 2.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.27 0.66 5.53 0.82 ;
        RECT 5.32 0.22 5.48 0.66 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.65 0.78 0.91 1.06 ;
        RECT 0.7 0.22 0.86 0.78 ;
        RECT 4.22 0.66 4.48 1.26 ;
        RECT 4.27 0.22 4.43 0.66 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.16 0.71 1.42 1.06 ;
      RECT 3.71 0.6 3.97 1.26 ;
      RECT 2.69 0.44 3.97 0.6 ;
      RECT 2.06 1.99 2.74 2.25 ;
      RECT 2.69 2.5 2.95 3 ;
      RECT 2.74 1.06 2.9 2.5 ;
      RECT 2.69 0.6 2.95 1.06 ;
      RECT 3.41 1.51 4.6 1.77 ;
      RECT 3.2 2.5 3.46 3 ;
      RECT 3.25 1.06 3.41 2.5 ;
      RECT 3.2 0.78 3.46 1.06 ;
      RECT 0.35 1.51 1.54 1.77 ;
      RECT 0.14 2.61 0.4 3.11 ;
      RECT 0.19 1.06 0.35 2.61 ;
      RECT 0.14 0.78 0.4 1.06 ;
      RECT 1.67 3.22 1.93 3.38 ;
      RECT 1.72 2.72 1.88 3.22 ;
      RECT 1.67 2.56 1.93 2.72 ;
      RECT 1.72 1.06 1.88 2.56 ;
      RECT 1.67 0.78 1.93 1.06 ;
      RECT 6.65 3.22 6.91 3.38 ;
      RECT 6.7 2.72 6.86 3.22 ;
      RECT 6.65 2.56 6.91 2.72 ;
      RECT 6.7 0.82 6.86 2.56 ;
      RECT 6.65 0.66 6.91 0.82 ;
  END
END celab_glitch_1

MACRO celab_mtrng_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_mtrng_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.575 0.835 2.005 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2448 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.045 2.72 5.305 3 ;
        RECT 5.07 0.94 5.28 2.72 ;
        RECT 5.045 0.78 5.305 0.94 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 3 0.665 3.56 ;
        RECT 0.455 2.44 0.715 3 ;
        RECT 2.035 3 2.195 3.56 ;
        RECT 1.985 2.72 2.245 3 ;
        RECT 0 3.56 5.76 4 ;
        RECT 4.585 3 4.745 3.56 ;
        RECT 4.535 2.72 4.795 3 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.985 0.78 2.245 0.94 ;
        RECT 2.035 0.22 2.195 0.78 ;
        RECT 4.535 0.78 4.795 0.94 ;
        RECT 4.585 0.22 4.745 0.78 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.455 0.78 0.715 1.14 ;
        RECT 0.505 0.22 0.665 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.475 2.72 1.735 3 ;
      RECT 1.525 0.94 1.685 2.72 ;
      RECT 1.475 0.78 1.735 0.94 ;
      RECT 2.545 0.94 2.705 2.72 ;
      RECT 2.495 0.78 3.005 0.94 ;
      RECT 2.495 2.72 3.005 3 ;
      RECT 3.005 2.67 3.265 3.23 ;
      RECT 3.055 1.11 3.215 2.67 ;
      RECT 3.005 0.55 3.265 1.11 ;
      RECT 3.515 2.67 3.775 2.72 ;
      RECT 3.565 1.11 3.725 2.67 ;
      RECT 3.515 0.94 3.775 1.11 ;
      RECT 3.515 0.55 3.775 0.94 ;
      RECT 3.775 2.72 4.285 3 ;
      RECT 4.075 0.94 4.235 2.72 ;
      RECT 3.775 0.78 4.285 0.94 ;
      RECT 3.515 2.72 3.775 3.23 ;
      RECT 1.015 3 1.175 3.22 ;
      RECT 0.965 2.44 1.225 3 ;
      RECT 1.015 1.14 1.175 2.44 ;
      RECT 0.965 0.78 1.225 1.14 ;
      RECT 1.015 3.22 1.365 3.38 ;
  END
END celab_mtrng_1

MACRO celab_rostage_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_rostage_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 1.76 1.8 2.19 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.47 0.62 1.9 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.42 1.34 1.58 ;
        RECT 0.83 1.58 1.09 2.87 ;
        RECT 1.34 0.64 1.6 1.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.37 0.58 3.56 ;
        RECT 0 3.56 1.92 4 ;
        RECT 1.34 2.37 1.6 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 0.22 0.58 1.24 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.64 1.09 1.24 ;
  END
END celab_rostage_1

MACRO celab_rostage_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_rostage_2 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 1.46 2.55 1.85 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.46 1.06 1.85 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 2.19 1.06 2.87 ;
        RECT 0.8 2.03 1.82 2.19 ;
        RECT 1.82 0.78 2.08 2.87 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 2.37 0.55 3.56 ;
        RECT 1.31 2.37 1.57 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.33 2.37 2.59 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.22 1.06 0.94 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.33 0.44 2.59 0.94 ;
      RECT 1.31 0.44 2.33 0.6 ;
      RECT 0.29 0.78 0.55 1.12 ;
      RECT 0.29 1.12 1.31 1.28 ;
      RECT 1.31 0.6 1.57 1.28 ;
  END
END celab_rostage_2

MACRO celab_rostage_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_rostage_4 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.22 1.6 3.62 1.83 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.74 1.6 2.02 1.83 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.2648 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.78 0.84 3.04 2.01 ;
        RECT 0.74 2.17 1 2.89 ;
        RECT 1.76 2.17 2.02 2.89 ;
        RECT 2.78 2.17 3.04 2.89 ;
        RECT 0.74 2.01 3.8 2.17 ;
        RECT 3.8 0.84 4.06 2.89 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 2.35 0.49 3.56 ;
        RECT 1.25 2.35 1.51 3.56 ;
        RECT 2.27 2.35 2.53 3.56 ;
        RECT 3.29 2.35 3.55 3.56 ;
        RECT 0 3.56 4.8 4 ;
        RECT 4.31 2.35 4.57 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.74 0.22 1 1.08 ;
        RECT 1.76 0.22 2.02 1.08 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.29 0.66 3.55 1.08 ;
      RECT 4.31 0.5 4.57 1.08 ;
      RECT 2.27 0.5 4.31 0.66 ;
      RECT 0.23 0.84 0.49 1.26 ;
      RECT 1.25 0.84 1.51 1.26 ;
      RECT 0.23 1.26 2.27 1.42 ;
      RECT 2.27 0.66 2.53 1.42 ;
  END
END celab_rostage_4

MACRO celab_shield_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_shield_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.481 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 1.55 0.54 1.95 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.481 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.605 1.685 3.625 1.945 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6997 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 2.66 2.61 2.775 ;
        RECT 2.32 2.13 2.61 2.66 ;
        RECT 1.81 0.985 2.07 2.13 ;
        RECT 1.81 2.13 2.32 2.29 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 2.13 0.47 3.56 ;
        RECT 1.23 2.13 1.49 3.56 ;
        RECT 1.81 2.47 2.07 3.56 ;
        RECT 0 3.56 3.84 4 ;
        RECT 3.37 2.465 3.63 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.22 3.12 1.165 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.21 0.22 0.47 1.37 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.72 0.78 0.98 1.37 ;
      RECT 2.32 0.985 2.61 1.345 ;
      RECT 2.32 1.345 3.37 1.505 ;
      RECT 3.37 0.985 3.63 1.505 ;
      RECT 0.72 1.685 1.63 1.845 ;
      RECT 0.72 1.845 0.98 3.11 ;
      RECT 1.23 0.78 1.49 1.685 ;
      RECT 2.86 2.465 3.12 3.38 ;
  END
END celab_shield_1

MACRO celab_shield_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_shield_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6708 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.68 0.545 1.94 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6708 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 1.68 4.255 1.94 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0336 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.285 2.515 2.655 ;
        RECT 2.255 0.98 2.515 2.285 ;
        RECT 3.785 2.125 4.045 2.655 ;
        RECT 2.515 2.125 3.785 2.285 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 2.13 0.475 3.56 ;
        RECT 1.235 2.13 1.495 3.56 ;
        RECT 1.745 2.465 2.005 3.56 ;
        RECT 2.765 2.465 3.025 3.56 ;
        RECT 0 3.56 5.28 4 ;
        RECT 4.805 2.465 5.065 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.275 0.22 3.535 1.16 ;
        RECT 4.295 0.22 4.555 1.16 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.215 0.22 0.475 1.36 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.725 0.78 0.985 1.36 ;
      RECT 1.745 0.8 2.005 1.16 ;
      RECT 2.765 0.64 3.025 1.34 ;
      RECT 1.745 0.64 2.765 0.8 ;
      RECT 3.785 0.98 4.045 1.34 ;
      RECT 2.765 1.34 4.805 1.5 ;
      RECT 4.805 0.98 5.065 1.5 ;
      RECT 1.235 0.78 1.495 1.73 ;
      RECT 0.985 1.73 1.855 1.89 ;
      RECT 0.725 1.73 0.985 2.99 ;
      RECT 3.275 2.465 3.535 3.38 ;
      RECT 4.295 2.465 4.555 3.38 ;
  END
END celab_shield_2

MACRO celab_srpuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_srpuf_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.56 0.5 1.97 ;
        RECT 2.38 1.56 2.64 1.97 ;
      LAYER Metal2 ;
        RECT 0.225 1.725 2.655 1.925 ;
      LAYER Via1 ;
        RECT 0.275 1.73 0.465 1.92 ;
        RECT 2.415 1.73 2.605 1.92 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.22 0.89 1.81 ;
        RECT 0.34 1.04 0.5 1.22 ;
        RECT 0.29 0.88 0.55 1.04 ;
        RECT 0.34 1.22 0.68 1.38 ;
        RECT 0.8 2.31 1.06 3.09 ;
        RECT 0.73 1.97 0.89 2.15 ;
        RECT 0.73 2.15 1.06 2.31 ;
        RECT 0.68 1.81 1.55 1.97 ;
        RECT 1.55 1.76 1.81 1.97 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.58 1.33 1.63 ;
        RECT 1.07 1.42 1.99 1.58 ;
        RECT 2.2 1.22 2.54 1.38 ;
        RECT 2.38 1.04 2.54 1.22 ;
        RECT 2.33 0.88 2.59 1.04 ;
        RECT 1.99 1.22 2.2 1.97 ;
        RECT 1.82 2.15 1.99 3.09 ;
        RECT 1.99 1.97 2.15 2.31 ;
        RECT 1.99 2.31 2.08 3.09 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 3.09 0.5 3.56 ;
        RECT 0.29 2.15 0.55 3.09 ;
        RECT 1.36 3.09 1.52 3.56 ;
        RECT 1.31 2.15 1.57 3.09 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.38 3.09 2.54 3.56 ;
        RECT 2.33 2.15 2.59 3.09 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.04 1.52 1.24 ;
        RECT 1.31 0.88 1.57 1.04 ;
        RECT 1.36 0.22 1.52 0.88 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.69 1.06 1.04 ;
      RECT 1.82 0.69 2.08 1.04 ;
  END
END celab_srpuf_1

MACRO celab_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN celab_tap_1 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END celab_tap_1

END LIBRARY
