VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pohsib_spare
  CLASS BLOCK ;
  SIZE 20 BY 20 ;
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 9 1 10 ;
    END
  END EN
END pohsib_spare

MACRO pohsib
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pohsib 0 0 ;
  SIZE 180 BY 120 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 110 180 116 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 4 180 10 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0 20 0.5 20.5 ;
    END
  END EN
  PIN RANGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 25 0.5 25.5 ;
    END
  END RANGE
  PIN OESNK0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 30 0.5 30.5 ;
    END
  END OESNK0
  PIN OESNK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 35 0.5 35.5 ;
    END
  END OESNK1
  PIN OESNK2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 40 0.5 40.5 ;
    END
  END OESNK2
  PIN OESNK3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 45 0.5 45.5 ;
    END
  END OESNK3
  PIN OESRC0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 50 0.5 50.5 ;
    END
  END OESRC0
  PIN OESRC1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 55 0.5 55.5 ;
    END
  END OESRC1
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 60 0.5 60.5 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 65 0.5 65.5 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 70 0.5 70.5 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 75 0.5 75.5 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 80 0.5 80.5 ;
    END
  END TRIM4
  PIN TRIM5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 85 0.5 85.5 ;
    END
  END TRIM5
  PIN TRIM6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 90 0.5 90.5 ;
    END
  END TRIM6
  PIN SNK0
    # current output, no driver
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 30 180 31 ;
    END
  END SNK0
  PIN SNK1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 40 180 41 ;
    END
  END SNK1
  PIN SNK2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 50 180 51 ;
    END
  END SNK2
  PIN SNK3
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 60 180 61 ;
    END
  END SNK3
  PIN SRC0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 70 180 71 ;
    END
  END SRC0
  PIN SRC1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 179.5 80 180 81 ;
    END
  END SRC1
  OBS
    LAYER Metal1 ;
      RECT 2 12 178 108 ;
    LAYER Metal2 ;
      RECT 2 12 178 108 ;
  END
END pohsib

END LIBRARY
