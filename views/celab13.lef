VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# celab13 lab cells, written by bin/celab lef from build/gds (do not edit)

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
        RECT 2.33 1.49 2.59 1.9 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.49 0.55 1.9 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 0.61 0.38 1.31 ;
        RECT 0.73 1.31 0.89 1.81 ;
        RECT 0.38 1.15 0.89 1.31 ;
        RECT 0.73 1.81 1.55 1.97 ;
        RECT 0.73 1.97 0.89 3.16 ;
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
        RECT 1.99 1.15 2.5 1.31 ;
        RECT 1.99 1.31 2.15 3.16 ;
        RECT 2.5 0.61 2.66 1.31 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 2.08 0.38 3.56 ;
        RECT 1.36 2.15 1.52 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.5 2.08 2.66 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 1.24 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
END celab_alarm_1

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
        RECT 0.29 1.49 0.55 1.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.33 1.49 2.59 1.9 ;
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
        RECT 1.99 1.15 2.5 1.31 ;
        RECT 1.99 1.31 2.15 3.16 ;
        RECT 2.5 0.61 2.66 1.31 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 0.61 0.38 1.31 ;
        RECT 0.73 1.31 0.89 1.81 ;
        RECT 0.38 1.15 0.89 1.31 ;
        RECT 0.73 1.81 1.55 1.97 ;
        RECT 0.73 1.97 0.89 3.16 ;
        RECT 1.55 1.76 1.81 1.97 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 2.08 0.38 3.56 ;
        RECT 1.36 2.15 1.52 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.5 2.08 2.66 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 1.24 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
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
        RECT 0.36 0.61 0.52 3.16 ;
    END
  END XA
  PIN XB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.6 0.61 8.76 3.16 ;
    END
  END XB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 2.275 1.03 3.56 ;
        RECT 1.89 2.275 2.05 3.56 ;
        RECT 3.97 2.275 4.13 3.56 ;
        RECT 4.99 2.275 5.15 3.56 ;
        RECT 7.07 2.275 7.23 3.56 ;
        RECT 0 3.56 9.12 4 ;
        RECT 8.09 2.275 8.25 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.22 1.285 1.225 ;
        RECT 3.715 0.22 3.875 1.225 ;
        RECT 5.245 0.22 5.405 1.225 ;
        RECT 7.835 0.22 7.995 1.225 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.45 1.405 1.71 1.755 ;
      RECT 5.195 1.405 5.455 1.755 ;
      RECT 7.41 1.405 7.67 1.755 ;
      RECT 1.355 2.87 1.565 3.16 ;
      RECT 1.38 2.275 1.54 2.87 ;
      RECT 2.395 2.87 2.605 3.16 ;
      RECT 2.42 2.275 2.58 2.87 ;
      RECT 0.7 1.405 0.96 1.935 ;
      RECT 2.93 1.935 3.09 3.16 ;
      RECT 0.7 1.935 2.93 2.095 ;
      RECT 2.42 0.61 2.58 1.935 ;
      RECT 3.435 2.87 3.645 3.16 ;
      RECT 3.46 2.275 3.62 2.87 ;
      RECT 4.48 0.83 4.64 3.16 ;
      RECT 4.455 0.54 4.665 0.83 ;
      RECT 5.475 2.87 5.685 3.16 ;
      RECT 5.5 2.275 5.66 2.87 ;
      RECT 6.54 0.61 6.7 1.935 ;
      RECT 6.19 1.935 8.16 2.095 ;
      RECT 8.16 1.405 8.42 2.095 ;
      RECT 6.03 1.935 6.19 3.16 ;
      RECT 6.515 2.87 6.725 3.16 ;
      RECT 6.54 2.275 6.7 2.87 ;
      RECT 7.555 2.87 7.765 3.16 ;
      RECT 7.58 2.275 7.74 2.87 ;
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

MACRO celab_glitch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celab_glitch_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.675 1.09 1.965 1.41 ;
        RECT 4.435 1.09 4.725 1.41 ;
        RECT 0.56 1.09 0.85 1.655 ;
      LAYER Metal2 ;
        RECT 0.56 1.15 4.725 1.35 ;
      LAYER Via1 ;
        RECT 0.61 1.155 0.8 1.345 ;
        RECT 1.725 1.155 1.915 1.345 ;
        RECT 4.485 1.155 4.675 1.345 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1428 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.84 0.615 3.05 1.515 ;
        RECT 2.865 0.61 3.025 0.615 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.59 1.09 5.88 1.41 ;
        RECT 7.22 0.61 7.43 3.16 ;
      LAYER Metal2 ;
        RECT 5.59 1.15 7.47 1.35 ;
      LAYER Via1 ;
        RECT 5.64 1.155 5.83 1.345 ;
        RECT 7.23 1.155 7.42 1.345 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 2.9 1.22 3.56 ;
        RECT 3.375 2.56 3.535 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 6.375 2.9 6.535 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 0.22 6.535 0.87 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 1.06 0.22 1.22 0.99 ;
        RECT 3.375 0.22 3.535 1.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.28 1.615 1.57 1.935 ;
      RECT 2.545 2.14 2.835 2.46 ;
      RECT 4.435 2.14 4.725 2.46 ;
      RECT 0.165 0.61 0.375 3.16 ;
      RECT 2.15 0.61 2.36 1.695 ;
      RECT 1.755 1.695 3.565 1.855 ;
      RECT 3.565 1.615 3.855 1.935 ;
      RECT 1.755 1.855 1.965 3.16 ;
      RECT 4.04 0.61 4.25 3.16 ;
      RECT 4.91 0.61 5.12 1.62 ;
      RECT 4.91 1.62 6.745 1.78 ;
      RECT 6.745 1.54 7.035 1.86 ;
      RECT 4.91 1.78 5.12 3.16 ;
    LAYER Metal2 ;
      RECT 1.28 1.675 4.29 1.875 ;
      RECT 0.125 2.2 4.725 2.4 ;
    LAYER Via1 ;
      RECT 1.33 1.68 1.52 1.87 ;
      RECT 4.05 1.68 4.24 1.87 ;
      RECT 0.175 2.205 0.365 2.395 ;
      RECT 2.595 2.205 2.785 2.395 ;
      RECT 4.485 2.205 4.675 2.395 ;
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
        RECT 3.14 0.4 3.43 0.72 ;
        RECT 0.38 1.28 0.67 1.845 ;
      LAYER Metal2 ;
        RECT 0.625 0.405 5.25 0.605 ;
        RECT 0.38 1.34 0.67 1.54 ;
        RECT 0.425 0.405 0.625 1.34 ;
      LAYER Via1 ;
        RECT 3.19 0.41 3.38 0.6 ;
        RECT 0.43 1.345 0.62 1.535 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3744 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.995 0.61 5.205 3.16 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 2.5 0.35 3.56 ;
        RECT 2.08 2.78 2.24 3.56 ;
        RECT 0 3.56 5.76 4 ;
        RECT 4.33 2.78 4.49 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 0.22 2.24 0.87 ;
        RECT 4.33 0.22 4.49 0.87 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.19 0.22 0.35 1.07 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.76 1.28 2.05 1.6 ;
      RECT 4.52 1.28 4.81 1.6 ;
      RECT 3.615 0.61 3.825 1.63 ;
      RECT 2.27 1.73 2.56 2.05 ;
      RECT 1.365 0.61 1.575 3.16 ;
      RECT 2.745 0.61 2.955 1.81 ;
      RECT 2.745 1.81 4.01 1.97 ;
      RECT 4.01 1.73 4.3 2.05 ;
      RECT 2.745 1.97 2.955 3.16 ;
      RECT 3.615 2.15 3.825 3.16 ;
      RECT 0.815 3.17 1.105 3.38 ;
      RECT 0.855 0.61 1.065 3.17 ;
      RECT 3.14 3.06 3.43 3.38 ;
    LAYER Metal2 ;
      RECT 1.76 1.34 2.995 1.54 ;
      RECT 3.62 1.54 3.82 2.44 ;
      RECT 2.27 1.79 3.62 1.99 ;
      RECT 3.575 1.34 4.81 1.54 ;
      RECT 0.815 3.175 5.25 3.375 ;
    LAYER Via1 ;
      RECT 1.81 1.345 2 1.535 ;
      RECT 2.755 1.345 2.945 1.535 ;
      RECT 3.625 1.345 3.815 1.535 ;
      RECT 4.57 1.345 4.76 1.535 ;
      RECT 2.32 1.795 2.51 1.985 ;
      RECT 3.625 2.2 3.815 2.39 ;
      RECT 0.865 3.18 1.055 3.37 ;
      RECT 3.19 3.18 3.38 3.37 ;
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
        RECT 1.3 1.47 1.56 1.9 ;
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
        RECT 0.83 1.03 1.39 1.29 ;
        RECT 1.39 0.61 1.55 1.29 ;
        RECT 0.88 2.26 1.04 3.16 ;
        RECT 0.83 1.29 1.09 2.26 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 2.08 0.53 3.56 ;
        RECT 0 3.56 1.92 4 ;
        RECT 1.39 2.08 1.55 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 0.22 0.53 1.29 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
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
        RECT 2.29 1.47 2.55 1.9 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.47 1.06 1.9 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 2.08 1.01 2.46 ;
        RECT 0.85 2.72 1.01 3.16 ;
        RECT 1.87 2.08 2.03 3.16 ;
        RECT 0.85 2.46 1.87 2.72 ;
        RECT 1.82 1.03 2.08 2.08 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 2.08 0.5 3.56 ;
        RECT 1.36 2.9 1.52 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.38 2.08 2.54 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.22 1.01 0.87 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.61 0.5 1.05 ;
      RECT 0.34 1.05 1.36 1.29 ;
      RECT 1.36 0.85 1.52 1.29 ;
      RECT 2.38 0.61 2.54 1.29 ;
      RECT 1.36 0.61 2.38 0.85 ;
  END
END celab_rostage_2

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
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.405 0.57 1.755 ;
        RECT 3.07 1.405 3.33 1.755 ;
      LAYER Metal2 ;
        RECT 0.34 1.24 0.54 1.695 ;
        RECT 3.1 1.04 3.3 1.695 ;
        RECT 0.34 1.04 3.1 1.24 ;
      LAYER Via1 ;
        RECT 0.345 1.455 0.535 1.645 ;
        RECT 3.105 1.455 3.295 1.645 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 1.405 1.05 1.755 ;
        RECT 2.39 1.405 2.65 1.755 ;
      LAYER Metal2 ;
        RECT 0.775 1.45 2.665 1.65 ;
      LAYER Via1 ;
        RECT 0.825 1.455 1.015 1.645 ;
        RECT 2.425 1.455 2.615 1.645 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 0.61 1.92 2.095 ;
        RECT 2.27 2.095 2.43 3.16 ;
        RECT 1.92 1.935 2.43 2.095 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 2.275 0.35 3.56 ;
        RECT 1.495 2.275 1.655 3.56 ;
        RECT 0 3.56 3.84 4 ;
        RECT 3.29 2.275 3.45 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 0.22 0.35 1.225 ;
        RECT 2.78 0.22 2.94 1.225 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.27 0.875 2.43 1.225 ;
      RECT 2.245 0.585 2.455 0.875 ;
      RECT 3.29 0.875 3.45 1.225 ;
      RECT 3.265 0.585 3.475 0.875 ;
      RECT 0.7 1.935 1.23 2.095 ;
      RECT 0.7 2.095 0.86 3.18 ;
      RECT 1.39 1.47 1.58 1.63 ;
      RECT 1.23 0.61 1.39 2.095 ;
    LAYER Metal2 ;
      RECT 2.205 0.63 3.515 0.83 ;
    LAYER Via1 ;
      RECT 2.255 0.635 2.445 0.825 ;
      RECT 3.275 0.635 3.465 0.825 ;
  END
END celab_shield_1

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
        RECT 0.29 1.49 0.55 1.9 ;
        RECT 2.33 1.49 2.59 1.9 ;
      LAYER Metal2 ;
        RECT 0.275 1.655 2.605 1.855 ;
      LAYER Via1 ;
        RECT 0.325 1.66 0.515 1.85 ;
        RECT 2.365 1.66 2.555 1.85 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 0.61 0.38 1.31 ;
        RECT 0.73 1.31 0.89 1.81 ;
        RECT 0.38 1.15 0.89 1.31 ;
        RECT 0.73 1.81 1.55 1.97 ;
        RECT 0.73 1.97 0.89 3.16 ;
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
        RECT 1.99 1.15 2.5 1.31 ;
        RECT 1.99 1.31 2.15 3.16 ;
        RECT 2.5 0.61 2.66 1.31 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 2.08 0.38 3.56 ;
        RECT 1.36 2.15 1.52 3.56 ;
        RECT 0 3.56 2.88 4 ;
        RECT 2.5 2.08 2.66 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 1.24 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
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
