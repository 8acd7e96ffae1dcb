VERSION 5.7 ;
MACRO box
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.000 5.000 10.200 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal5 ;
        RECT 60.000 45.000 60.500 50.000 ;
    END
  END y
  PIN floating
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 20.000 20.000 21.000 21.000 ;
    END
  END floating
END box
