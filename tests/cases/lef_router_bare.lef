VERSION 5.7 ;
MACRO case_bare
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.000 1.060 3.000 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.050 1.200 1.260 ;
      LAYER Metal3 ;
        RECT 0.200 2.000 1.200 2.200 ;
    END
  END B
END case_bare
END LIBRARY
