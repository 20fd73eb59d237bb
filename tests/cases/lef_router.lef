# cases of adi::lef::abstract, the view the router reads (tests/lef.test)
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO case_tie_ab
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  SITE DoubleCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.000 1.060 3.000 ;
        RECT 1.820 1.000 2.020 3.000 ;
    END
  END A
END case_tie_ab
MACRO case_tie_ba
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 1.000 2.020 3.000 ;
        RECT 0.860 1.000 1.060 3.000 ;
    END
  END A
END case_tie_ba
MACRO case_tie_low
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 4.000 1.060 6.000 ;
        RECT 0.860 1.000 1.060 3.000 ;
    END
  END A
END case_tie_low
MACRO case_long_first
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 1.000 2.020 3.001 ;
        RECT 0.860 1.000 1.060 3.000 ;
    END
  END A
END case_long_first
MACRO case_long_second
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.000 1.060 3.000 ;
        RECT 1.820 1.000 2.020 3.001 ;
    END
  END A
END case_long_second
MACRO case_flat_longer
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.200 5.000 2.600 5.200 ;
        RECT 1.820 1.000 2.020 2.000 ;
    END
  END A
END case_flat_longer
MACRO case_apart
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.050 1.105 1.260 ;
      LAYER Metal2 ;
        RECT 0.860 1.000 1.060 3.000 ;
        RECT 1.061 2.000 1.400 2.200 ;
    END
  END A
END case_apart
MACRO case_touch
  CLASS CORE ;
  SIZE 2.880 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.000 1.060 3.000 ;
        RECT 1.060 2.000 1.400 2.200 ;
        RECT 1.300 2.200 1.500 2.600 ;
        RECT 1.820 1.000 2.020 1.900 ;
    END
  END A
END case_touch
MACRO case_rails
  CLASS CORE ;
  FOREIGN case_rails ;
  SIZE 1.440 BY 7.560 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.258400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 2.935 1.070 3.235 ;
      LAYER Metal2 ;
        RECT 0.860 0.595 1.060 3.185 ;
      LAYER Metal3 ;
        RECT 0.500 2.000 1.200 2.200 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.280 0.220 0.540 0.545 ;
        RECT 0.280 0.545 0.700 0.700 ;
        RECT 1.000 0.221 1.200 0.545 ;
      LAYER Metal2 ;
        RECT 0.300 0.300 0.500 1.000 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.440 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.200 3.000 0.400 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.200 5.000 0.500 5.300 ;
      LAYER Metal3 ;
        RECT 0.100 6.000 1.300 6.200 ;
  END
END case_rails
END LIBRARY
