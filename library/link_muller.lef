# link_muller 0.4.0
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lm_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.62 3.365 1.78 ;
        RECT 3.365 0.5 3.525 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 1.28 2.305 1.44 ;
        RECT 1.145 1.44 1.355 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.96 2.7 2.12 ;
        RECT 0.755 1.62 0.965 1.96 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.82 2.68 0.98 3.56 ;
        RECT 2.805 2.68 2.965 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.82 0.22 0.98 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.5 0.47 0.94 ;
      RECT 0.31 0.94 1.33 1.1 ;
      RECT 0.31 2.3 1.33 2.46 ;
      RECT 0.31 2.46 0.47 3.28 ;
      RECT 1.33 0.5 1.49 1.1 ;
      RECT 1.33 2.3 1.49 3.28 ;
      RECT 1.84 0.5 2 1.1 ;
      RECT 1.84 2.3 2 3.28 ;
      RECT 2 0.94 2.975 1.1 ;
      RECT 2 2.3 2.975 2.46 ;
      RECT 2.925 1.28 3.185 1.44 ;
      RECT 2.925 1.96 3.185 2.12 ;
      RECT 2.975 0.94 3.135 1.28 ;
      RECT 2.975 2.12 3.135 2.46 ;
  END
END lm_c2_1

MACRO lm_c2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7310 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.525 1.62 3.355 1.78 ;
        RECT 3.355 0.5 3.515 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 1.28 2.295 1.44 ;
        RECT 1.135 1.44 1.345 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 1.96 2.69 2.12 ;
        RECT 0.745 1.62 0.955 1.96 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.81 2.68 0.97 3.56 ;
        RECT 2.795 2.68 2.955 3.56 ;
        RECT 3.865 2.68 4.025 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.81 0.22 0.97 0.76 ;
        RECT 2.795 0.22 2.955 0.76 ;
        RECT 3.865 0.22 4.025 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.5 0.46 0.94 ;
      RECT 0.3 0.94 1.32 1.1 ;
      RECT 0.3 2.3 1.32 2.46 ;
      RECT 0.3 2.46 0.46 3.28 ;
      RECT 1.32 0.5 1.48 1.1 ;
      RECT 1.32 2.3 1.48 3.28 ;
      RECT 1.83 0.5 1.99 1.1 ;
      RECT 1.83 2.3 1.99 3.28 ;
      RECT 1.99 0.94 2.965 1.1 ;
      RECT 1.99 2.3 2.965 2.46 ;
      RECT 2.915 1.28 3.175 1.44 ;
      RECT 2.915 1.96 3.175 2.12 ;
      RECT 2.965 0.94 3.125 1.28 ;
      RECT 2.965 2.12 3.125 2.46 ;
  END
END lm_c2_2

MACRO lm_c2m_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2m_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 1.62 2.9 1.78 ;
        RECT 2.9 0.5 3.06 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.28 0.835 1.78 ;
        RECT 0.835 1.28 1.785 1.44 ;
    END
  END A
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 1.62 0.445 2.12 ;
        RECT 0.445 1.96 1.48 2.12 ;
    END
  END M
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.81 2.68 0.97 3.56 ;
        RECT 2.34 2.68 2.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.32 0.22 1.48 0.76 ;
        RECT 2.34 0.22 2.5 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.5 0.46 0.94 ;
      RECT 0.3 0.94 2.51 1.1 ;
      RECT 0.3 2.3 1.32 2.46 ;
      RECT 0.3 2.46 0.46 3.28 ;
      RECT 1.32 2.3 1.48 3.28 ;
      RECT 1.83 0.5 1.99 0.94 ;
      RECT 1.83 2.3 1.99 3.28 ;
      RECT 1.99 2.3 2.51 2.46 ;
      RECT 2.46 1.28 2.72 1.44 ;
      RECT 2.46 1.96 2.72 2.12 ;
      RECT 2.51 0.94 2.67 1.28 ;
      RECT 2.51 2.12 2.67 2.46 ;
  END
END lm_c2m_1

MACRO lm_c2p_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2p_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6630 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 1.62 2.9 1.78 ;
        RECT 2.9 0.5 3.06 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.28 0.835 1.78 ;
        RECT 0.835 1.28 1.785 1.44 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 1.62 0.445 2.12 ;
        RECT 0.445 1.96 1.48 2.12 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.32 2.68 1.48 3.56 ;
        RECT 2.34 2.68 2.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.81 0.22 0.97 0.76 ;
        RECT 2.34 0.22 2.5 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.5 0.46 0.94 ;
      RECT 0.3 0.94 1.32 1.1 ;
      RECT 0.3 2.3 2.51 2.46 ;
      RECT 0.3 2.46 0.46 3.28 ;
      RECT 1.32 0.5 1.48 1.1 ;
      RECT 1.83 0.5 1.99 1.1 ;
      RECT 1.83 2.46 1.99 3.28 ;
      RECT 1.99 0.94 2.51 1.1 ;
      RECT 2.46 1.28 2.72 1.44 ;
      RECT 2.46 1.96 2.72 2.12 ;
      RECT 2.51 0.94 2.67 1.28 ;
      RECT 2.51 2.12 2.67 2.46 ;
  END
END lm_c2p_1

MACRO lm_c2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2r_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5848 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.49 1.96 4.34 2.12 ;
        RECT 4.34 0.5 4.5 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 1.62 3.28 1.78 ;
        RECT 2.44 1.28 2.65 1.62 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 2.3 3.675 2.46 ;
        RECT 1.1 1.96 1.31 2.3 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 0.94 2.125 1.28 ;
        RECT 1.915 1.28 2.26 1.44 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.775 3.02 0.935 3.56 ;
        RECT 2.305 3.02 2.465 3.56 ;
        RECT 3.78 3.02 3.94 3.56 ;
        RECT 4.85 3.02 5.01 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.775 0.22 0.935 0.76 ;
        RECT 3.78 0.22 3.94 0.76 ;
        RECT 4.85 0.22 5.01 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.5 0.425 0.94 ;
      RECT 0.265 0.94 1.285 1.1 ;
      RECT 0.265 2.64 1.285 2.8 ;
      RECT 0.265 2.8 0.425 3.28 ;
      RECT 1.285 0.5 1.445 1.1 ;
      RECT 1.285 2.64 1.445 3.28 ;
      RECT 1.795 2.64 3.95 2.8 ;
      RECT 1.795 2.8 1.955 3.28 ;
      RECT 2.305 0.5 2.465 1.1 ;
      RECT 2.465 0.94 3.95 1.1 ;
      RECT 2.815 2.8 2.975 3.28 ;
      RECT 3.9 1.28 4.16 1.44 ;
      RECT 3.9 2.3 4.16 2.46 ;
      RECT 3.95 0.94 4.11 1.28 ;
      RECT 3.95 2.46 4.11 2.8 ;
  END
END lm_c2r_1

MACRO lm_c2r_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2r_2 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 1.96 5.345 2.12 ;
        RECT 4.325 0.5 4.485 1.96 ;
        RECT 4.325 2.12 4.485 3.28 ;
        RECT 5.345 0.5 5.505 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.62 3.265 1.78 ;
        RECT 2.425 1.28 2.635 1.62 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 2.3 3.66 2.46 ;
        RECT 1.085 1.96 1.295 2.3 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 0.94 2.11 1.28 ;
        RECT 1.9 1.28 2.245 1.44 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.76 3.02 0.92 3.56 ;
        RECT 2.29 3.02 2.45 3.56 ;
        RECT 3.765 3.02 3.925 3.56 ;
        RECT 4.835 3.02 4.995 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.76 0.22 0.92 0.76 ;
        RECT 3.765 0.22 3.925 0.76 ;
        RECT 4.835 0.22 4.995 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.5 0.41 0.94 ;
      RECT 0.25 0.94 1.27 1.1 ;
      RECT 0.25 2.64 1.27 2.8 ;
      RECT 0.25 2.8 0.41 3.28 ;
      RECT 1.27 0.5 1.43 1.1 ;
      RECT 1.27 2.64 1.43 3.28 ;
      RECT 1.78 2.64 3.935 2.8 ;
      RECT 1.78 2.8 1.94 3.28 ;
      RECT 2.29 0.5 2.45 1.1 ;
      RECT 2.45 0.94 3.935 1.1 ;
      RECT 2.8 2.8 2.96 3.28 ;
      RECT 3.885 1.28 4.145 1.44 ;
      RECT 3.885 2.3 4.145 2.46 ;
      RECT 3.935 0.94 4.095 1.28 ;
      RECT 3.935 2.46 4.095 2.8 ;
  END
END lm_c2r_2

MACRO lm_c2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2s_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6716 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.525 1.62 3.355 1.78 ;
        RECT 3.355 0.94 3.865 1.1 ;
        RECT 3.355 1.1 3.515 3.28 ;
        RECT 3.865 0.5 4.025 1.1 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 1.28 2.295 1.44 ;
        RECT 1.135 1.44 1.345 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 1.96 2.69 2.12 ;
        RECT 0.745 1.62 0.955 1.96 ;
    END
  END B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.7 1.62 3.96 1.78 ;
        RECT 3.725 1.28 3.935 1.62 ;
        RECT 3.75 1.78 3.91 2.12 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.81 2.68 0.97 3.56 ;
        RECT 2.795 2.68 2.955 3.56 ;
        RECT 3.865 2.68 4.025 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.81 0.22 0.97 0.76 ;
        RECT 2.795 0.22 2.955 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.5 0.46 0.94 ;
      RECT 0.3 0.94 1.32 1.1 ;
      RECT 0.3 2.3 1.32 2.46 ;
      RECT 0.3 2.46 0.46 3.28 ;
      RECT 1.32 0.5 1.48 1.1 ;
      RECT 1.32 2.3 1.48 3.28 ;
      RECT 1.83 0.5 1.99 1.1 ;
      RECT 1.83 2.3 1.99 3.28 ;
      RECT 1.99 0.94 2.965 1.1 ;
      RECT 1.99 2.3 2.965 2.46 ;
      RECT 2.915 1.28 3.175 1.44 ;
      RECT 2.915 1.96 3.175 2.12 ;
      RECT 2.965 0.94 3.125 1.28 ;
      RECT 2.965 2.12 3.125 2.46 ;
  END
END lm_c2s_1

MACRO lm_c2s_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c2s_2 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.62 3.535 1.78 ;
        RECT 3.535 1.62 3.695 2.3 ;
        RECT 3.535 2.3 5.115 2.46 ;
        RECT 3.535 2.46 3.695 3.28 ;
        RECT 4.045 0.5 4.205 1.1 ;
        RECT 4.205 0.94 5.275 1.1 ;
        RECT 4.555 2.46 4.715 3.28 ;
        RECT 5.115 1.1 5.275 2.46 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.28 2.475 1.44 ;
        RECT 1.315 1.44 1.525 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 1.96 2.87 2.12 ;
        RECT 0.925 1.62 1.135 1.96 ;
    END
  END B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.995 1.96 4.255 2.12 ;
        RECT 4.02 1.62 4.23 1.96 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.99 2.68 1.15 3.56 ;
        RECT 2.975 2.68 3.135 3.56 ;
        RECT 4.045 2.68 4.205 3.56 ;
        RECT 5.115 2.68 5.275 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.99 0.22 1.15 0.76 ;
        RECT 2.975 0.22 3.135 0.76 ;
        RECT 5.115 0.22 5.275 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.48 0.5 0.64 0.94 ;
      RECT 0.48 0.94 1.5 1.1 ;
      RECT 0.48 2.3 1.5 2.46 ;
      RECT 0.48 2.46 0.64 3.28 ;
      RECT 1.5 0.5 1.66 1.1 ;
      RECT 1.5 2.3 1.66 3.28 ;
      RECT 2.01 0.5 2.17 1.1 ;
      RECT 2.01 2.3 2.17 3.28 ;
      RECT 2.17 0.94 3.305 1.1 ;
      RECT 2.17 2.3 3.145 2.46 ;
      RECT 3.095 1.28 4.935 1.44 ;
      RECT 3.095 1.96 3.355 2.12 ;
      RECT 3.145 1.1 3.305 1.28 ;
      RECT 3.145 2.12 3.305 2.46 ;
  END
END lm_c2s_2

MACRO lm_c3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c3_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5848 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.62 4.33 1.78 ;
        RECT 4.33 0.5 4.49 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 1.28 2.785 1.44 ;
        RECT 1.53 1.44 1.74 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.96 3.18 2.12 ;
        RECT 1.14 1.62 1.35 1.96 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 2.3 3.66 2.46 ;
        RECT 3.36 1.96 3.57 2.3 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.28 3.02 0.44 3.56 ;
        RECT 1.3 3.02 1.46 3.56 ;
        RECT 3.77 3.02 3.93 3.56 ;
        RECT 4.84 3.02 5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.28 0.22 0.44 0.76 ;
        RECT 1.3 0.22 1.46 0.76 ;
        RECT 3.77 0.22 3.93 0.76 ;
        RECT 4.84 0.22 5 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 0.5 0.95 0.94 ;
      RECT 0.79 0.94 1.81 1.1 ;
      RECT 0.79 2.64 1.81 2.8 ;
      RECT 0.79 2.8 0.95 3.28 ;
      RECT 1.81 0.5 1.97 1.1 ;
      RECT 1.81 2.64 1.97 3.28 ;
      RECT 2.32 0.5 2.48 1.1 ;
      RECT 2.32 2.64 2.48 3.28 ;
      RECT 2.48 0.94 3.94 1.1 ;
      RECT 2.48 2.64 3.94 2.8 ;
      RECT 3.89 1.28 4.15 1.44 ;
      RECT 3.89 2.3 4.15 2.46 ;
      RECT 3.94 0.94 4.1 1.28 ;
      RECT 3.94 2.46 4.1 2.8 ;
  END
END lm_c3_1

MACRO lm_c3_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c3_2 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.985 1.62 5.32 1.78 ;
        RECT 4.3 0.5 4.46 1.62 ;
        RECT 4.3 1.78 4.46 3.28 ;
        RECT 5.32 0.5 5.48 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.28 2.755 1.44 ;
        RECT 1.5 1.44 1.71 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.96 3.15 2.12 ;
        RECT 1.11 1.62 1.32 1.96 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 2.3 3.63 2.46 ;
        RECT 3.33 1.96 3.54 2.3 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.25 3.02 0.41 3.56 ;
        RECT 1.27 3.02 1.43 3.56 ;
        RECT 3.74 3.02 3.9 3.56 ;
        RECT 4.81 3.02 4.97 3.56 ;
        RECT 5.83 3.02 5.99 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.25 0.22 0.41 0.76 ;
        RECT 1.27 0.22 1.43 0.76 ;
        RECT 3.74 0.22 3.9 0.76 ;
        RECT 4.81 0.22 4.97 0.76 ;
        RECT 5.83 0.22 5.99 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.5 0.92 0.94 ;
      RECT 0.76 0.94 1.78 1.1 ;
      RECT 0.76 2.64 1.78 2.8 ;
      RECT 0.76 2.8 0.92 3.28 ;
      RECT 1.78 0.5 1.94 1.1 ;
      RECT 1.78 2.64 1.94 3.28 ;
      RECT 2.29 0.5 2.45 1.1 ;
      RECT 2.29 2.64 2.45 3.28 ;
      RECT 2.45 0.94 3.91 1.1 ;
      RECT 2.45 2.64 3.91 2.8 ;
      RECT 3.86 1.28 4.12 1.44 ;
      RECT 3.86 2.3 4.12 2.46 ;
      RECT 3.91 0.94 4.07 1.28 ;
      RECT 3.91 2.46 4.07 2.8 ;
  END
END lm_c3_2

MACRO lm_c3m_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c3m_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 1.96 2.52 2.12 ;
        RECT 2.52 1.62 3.42 1.78 ;
        RECT 2.52 1.78 2.68 2.12 ;
        RECT 3.42 1.62 3.58 1.96 ;
        RECT 3.42 1.96 3.88 2.12 ;
        RECT 3.88 0.5 4.04 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.28 1.09 1.78 ;
        RECT 1.09 1.62 2.245 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 2.3 2.735 2.46 ;
        RECT 1.085 1.96 1.295 2.3 ;
    END
  END B
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1768 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 2.3 3.22 2.46 ;
        RECT 2.985 1.96 3.195 2.3 ;
    END
  END M
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.76 3.02 0.92 3.56 ;
        RECT 3.37 3.02 3.53 3.56 ;
        RECT 4.39 3.02 4.55 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.25 0.22 0.41 0.76 ;
        RECT 2.29 0.22 2.45 0.76 ;
        RECT 3.37 0.22 3.53 0.76 ;
        RECT 4.39 0.22 4.55 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 2.64 1.27 2.8 ;
      RECT 0.25 2.8 0.41 3.28 ;
      RECT 1.27 0.5 1.43 1.44 ;
      RECT 1.27 2.64 1.43 3.28 ;
      RECT 1.43 1.28 3.7 1.44 ;
      RECT 1.78 0.5 1.94 0.94 ;
      RECT 1.78 0.94 2.8 1.1 ;
      RECT 1.78 2.64 1.94 3.28 ;
      RECT 1.94 2.64 3.49 2.8 ;
      RECT 2.8 0.5 2.96 1.1 ;
      RECT 3.44 2.3 3.7 2.46 ;
      RECT 3.49 2.46 3.65 2.8 ;
  END
END lm_c3m_1

MACRO lm_c3p_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_c3p_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5168 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 1.62 2.52 1.78 ;
        RECT 2.52 1.62 2.68 1.96 ;
        RECT 2.52 1.96 3.42 2.12 ;
        RECT 3.42 1.62 3.88 1.78 ;
        RECT 3.42 1.78 3.58 2.12 ;
        RECT 3.88 0.5 4.04 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.96 1.09 2.46 ;
        RECT 1.09 1.96 2.245 2.12 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.28 2.735 1.44 ;
        RECT 1.085 1.44 1.295 1.78 ;
    END
  END B
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1768 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 1.28 3.22 1.44 ;
        RECT 2.985 1.44 3.195 1.78 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.25 3.02 0.41 3.56 ;
        RECT 2.29 3.02 2.45 3.56 ;
        RECT 3.37 3.02 3.53 3.56 ;
        RECT 4.39 3.02 4.55 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.76 0.22 0.92 0.76 ;
        RECT 3.37 0.22 3.53 0.76 ;
        RECT 4.39 0.22 4.55 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.5 0.41 0.94 ;
      RECT 0.25 0.94 1.27 1.1 ;
      RECT 1.27 0.5 1.43 1.1 ;
      RECT 1.27 2.3 1.43 3.28 ;
      RECT 1.43 2.3 3.7 2.46 ;
      RECT 1.78 0.5 1.94 1.1 ;
      RECT 1.78 2.64 2.8 2.8 ;
      RECT 1.78 2.8 1.94 3.28 ;
      RECT 1.94 0.94 3.49 1.1 ;
      RECT 2.8 2.64 2.96 3.28 ;
      RECT 3.44 1.28 3.7 1.44 ;
      RECT 3.49 0.94 3.65 1.28 ;
  END
END lm_c3p_1

END LIBRARY
