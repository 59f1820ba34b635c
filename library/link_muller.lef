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

END LIBRARY
