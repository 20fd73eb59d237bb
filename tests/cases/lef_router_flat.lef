VERSION 5.7 ;
MACRO case_flat
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.200 3.000 1.200 3.200 ;
    END
  END Z
END case_flat
END LIBRARY
