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
        RECT 470.28 0 470.68 1 ;
    END
  END D[1]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 485.57 0 485.97 1 ;
    END
  END D[2]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 500.86 0 501.26 1 ;
    END
  END D[3]
  PIN D[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 516.15 0 516.55 1 ;
    END
  END D[4]
  PIN T4[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 531.44 0 531.84 1 ;
    END
  END T4[0]
  PIN T4[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 535.1 0 535.5 1 ;
    END
  END T4[1]
  PIN T4[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 538.76 0 539.16 1 ;
    END
  END T4[2]
  PIN T8[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 542.42 0 542.82 1 ;
    END
  END T8[0]
  PIN T8[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 546.08 0 546.48 1 ;
    END
  END T8[1]
  PIN T8[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 549.74 0 550.14 1 ;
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
      RECT 455.39 0 470.28 1 ;
      RECT 470.68 0 485.57 1 ;
      RECT 485.97 0 500.86 1 ;
      RECT 501.26 0 516.15 1 ;
      RECT 516.55 0 531.44 1 ;
      RECT 531.84 0 535.1 1 ;
      RECT 535.5 0 538.76 1 ;
      RECT 539.16 0 542.42 1 ;
      RECT 542.82 0 546.08 1 ;
      RECT 546.48 0 549.74 1 ;
      RECT 550.14 0 1779.48 1 ;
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
