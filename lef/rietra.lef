VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rietra
  CLASS BLOCK ;
  FOREIGN rietra 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1779.48 BY 563.63 ;
  SYMMETRY X Y ;
  PIN RFI
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 310.03 0 330.03 10 ;
    END
  END RFI
  PIN RFO
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 1283.03 553.63 1303.03 563.63 ;
    END
  END RFO
  PIN D[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 454.99 0 455.39 1 ;
    END
  END D[0]
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 466.26 0 466.66 1 ;
    END
  END D[1]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 477.53 0 477.93 1 ;
    END
  END D[2]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 488.8 0 489.2 1 ;
    END
  END D[3]
  PIN D[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 500.07 0 500.47 1 ;
    END
  END D[4]
  PIN T4[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 511.34 0 511.74 1 ;
    END
  END T4[0]
  PIN T4[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 515 0 515.4 1 ;
    END
  END T4[1]
  PIN T4[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 518.66 0 519.06 1 ;
    END
  END T4[2]
  PIN T8[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 522.32 0 522.72 1 ;
    END
  END T8[0]
  PIN T8[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 525.98 0 526.38 1 ;
    END
  END T8[1]
  PIN T8[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 529.64 0 530.04 1 ;
    END
  END T8[2]
  PIN GS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 453.54 0 453.94 1 ;
    END
  END GS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 437.74 0 443.74 1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 444.74 0 450.74 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 0 1779.48 563.63 ;
    LAYER Metal2 ;
      RECT 0 0 1779.48 563.63 ;
    LAYER Metal3 ;
      RECT 0 0 437.74 1 ;
      RECT 443.74 0 444.74 1 ;
      RECT 450.74 0 453.54 1 ;
      RECT 453.94 0 454.99 1 ;
      RECT 455.39 0 466.26 1 ;
      RECT 466.66 0 477.53 1 ;
      RECT 477.93 0 488.8 1 ;
      RECT 489.2 0 500.07 1 ;
      RECT 500.47 0 511.34 1 ;
      RECT 511.74 0 515 1 ;
      RECT 515.4 0 518.66 1 ;
      RECT 519.06 0 522.32 1 ;
      RECT 522.72 0 525.98 1 ;
      RECT 526.38 0 529.64 1 ;
      RECT 530.04 0 1779.48 1 ;
      RECT 0 1 1779.48 563.63 ;
    LAYER Metal4 ;
      RECT 0 0 1779.48 563.63 ;
    LAYER Metal5 ;
      RECT 0 0 1779.48 563.63 ;
    LAYER TopMetal1 ;
      RECT 0 0 310.03 10 ;
      RECT 330.03 0 1779.48 10 ;
      RECT 0 10 1779.48 553.63 ;
      RECT 0 553.63 1283.03 563.63 ;
      RECT 1303.03 553.63 1779.48 563.63 ;
    LAYER TopMetal2 ;
      RECT 0 0 1779.48 563.63 ;
  END
END rietra

END LIBRARY
