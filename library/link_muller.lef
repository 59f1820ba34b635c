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
        RECT 0.81 1.28 1.785 1.44 ;
    END
  END A
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 1.96 1.48 2.12 ;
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
        RECT 0.81 1.28 1.785 1.44 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 1.96 1.48 2.12 ;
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
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.62 4.355 1.78 ;
        RECT 4.355 0.5 4.515 3.28 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.28 2.275 1.44 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 1.96 2.69 2.12 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.28 3.69 1.44 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.79 2.68 0.95 3.56 ;
        RECT 2.735 2.68 2.895 3.56 ;
        RECT 3.795 2.68 3.955 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.79 0.22 0.95 0.76 ;
        RECT 3.795 0.22 3.955 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.5 0.44 0.94 ;
      RECT 0.28 0.94 1.3 1.1 ;
      RECT 0.28 2.3 1.3 2.46 ;
      RECT 0.28 2.46 0.44 3.28 ;
      RECT 1.3 0.5 1.46 1.1 ;
      RECT 1.3 2.3 1.46 3.28 ;
      RECT 1.81 0.5 1.97 1.1 ;
      RECT 1.81 2.3 3.965 2.46 ;
      RECT 1.81 2.46 1.97 3.28 ;
      RECT 1.97 0.94 3.965 1.1 ;
      RECT 2.735 0.5 2.895 0.55 ;
      RECT 2.735 0.55 3.245 0.71 ;
      RECT 2.735 0.71 2.895 0.76 ;
      RECT 3.245 0.5 3.405 0.76 ;
      RECT 3.245 2.46 3.405 3.28 ;
      RECT 3.915 1.28 4.175 1.44 ;
      RECT 3.915 1.96 4.175 2.12 ;
      RECT 3.965 0.94 4.125 1.28 ;
      RECT 3.965 2.12 4.125 2.46 ;
  END
END lm_c2r_1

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
        RECT 3.75 1.28 3.91 1.62 ;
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

END LIBRARY
