VERSION 5.7 ;
MACRO case_clean
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  SITE DoubleCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.050 1.105 1.260 ;
      LAYER Metal2 ;
        RECT 0.830 1.010 1.090 2.100 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.200 0.400 0.500 0.700 ;
      LAYER Metal2 ;
        RECT 0.230 2.000 0.730 2.300 ;
  END
END case_clean
MACRO case_sliver
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.010 1.060 2.100 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 1.060 1.010 1.090 2.100 ;
  END
END case_sliver
MACRO case_strap
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.280 0.220 0.540 0.545 ;
        RECT 0.500 0.100 0.700 0.200 ;
        RECT 1.000 0.221 1.200 0.545 ;
  END
END case_strap
MACRO case_off_grid
  CLASS CORE ;
  SIZE 1.440 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.861 1.010 1.061 2.100 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.010 0.580 1.200 ;
        RECT 0.380 1.200 0.580 2.100 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.200 3.000 1.200 3.200 ;
    END
  END Z
END case_off_grid
END LIBRARY
