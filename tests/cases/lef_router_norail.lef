VERSION 5.7 ;
MACRO case_norail
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.400 4.000 ;
    END
  END VDD
END case_norail
END LIBRARY
