VERSION 5.7 ;
MACRO case_garbled
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.010 1.060 ;
    END
  END A
END case_garbled
END LIBRARY
