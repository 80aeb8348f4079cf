VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO varactor
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN varactor 0 0 ;
  SIZE 59.100 BY 37.600 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.030 34.170 28.550 35.170 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 30.550 34.170 56.070 35.170 ;
    END
  END OUTN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.550 1.810 30.550 5.810 ;
    END
  END VTUNE
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.550 35.670 30.550 35.970 ;
    END
  END VBIAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 59.070 0.630 ;
    END
  END VSS
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.850 6.110 24.840 6.410 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.260 6.110 57.250 6.410 ;
    END
  END GN
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 36.970 ;
      RECT 58.470 0.630 59.070 37.570 ;
      RECT 6.445 1.810 6.655 5.810 ;
      RECT 7.325 1.810 7.535 5.810 ;
      RECT 8.205 1.810 8.415 5.810 ;
      RECT 9.085 1.810 9.295 5.810 ;
      RECT 9.965 1.810 10.175 5.810 ;
      RECT 10.845 1.810 11.055 5.810 ;
      RECT 11.725 1.810 11.935 5.810 ;
      RECT 12.605 1.810 12.815 5.810 ;
      RECT 13.485 1.810 13.695 5.810 ;
      RECT 14.365 1.810 14.575 5.810 ;
      RECT 15.245 1.810 15.455 5.810 ;
      RECT 16.125 1.810 16.335 5.810 ;
      RECT 17.005 1.810 17.215 5.810 ;
      RECT 17.885 1.810 18.095 5.810 ;
      RECT 18.765 1.810 18.975 5.810 ;
      RECT 19.645 1.810 19.855 5.810 ;
      RECT 20.525 1.810 20.735 5.810 ;
      RECT 21.405 1.810 21.615 5.810 ;
      RECT 22.285 1.810 22.495 5.810 ;
      RECT 23.165 1.810 23.375 5.810 ;
      RECT 24.045 1.810 24.255 5.810 ;
      RECT 24.925 1.810 25.135 5.810 ;
      RECT 33.965 1.810 34.175 5.810 ;
      RECT 34.845 1.810 35.055 5.810 ;
      RECT 35.725 1.810 35.935 5.810 ;
      RECT 36.605 1.810 36.815 5.810 ;
      RECT 37.485 1.810 37.695 5.810 ;
      RECT 38.365 1.810 38.575 5.810 ;
      RECT 39.245 1.810 39.455 5.810 ;
      RECT 40.125 1.810 40.335 5.810 ;
      RECT 41.005 1.810 41.215 5.810 ;
      RECT 41.885 1.810 42.095 5.810 ;
      RECT 42.765 1.810 42.975 5.810 ;
      RECT 43.645 1.810 43.855 5.810 ;
      RECT 44.525 1.810 44.735 5.810 ;
      RECT 45.405 1.810 45.615 5.810 ;
      RECT 46.285 1.810 46.495 5.810 ;
      RECT 47.165 1.810 47.375 5.810 ;
      RECT 48.045 1.810 48.255 5.810 ;
      RECT 48.925 1.810 49.135 5.810 ;
      RECT 49.805 1.810 50.015 5.810 ;
      RECT 50.685 1.810 50.895 5.810 ;
      RECT 51.565 1.810 51.775 5.810 ;
      RECT 52.445 1.810 52.655 5.810 ;
      RECT 14.970 6.410 16.610 8.050 ;
      RECT 42.490 6.410 44.130 8.050 ;
      RECT 1.850 25.900 2.310 35.970 ;
      RECT 56.790 25.900 57.250 35.970 ;
      RECT 2.310 35.670 28.550 35.970 ;
      RECT 30.550 35.670 56.790 35.970 ;
      RECT 0.030 36.970 58.470 37.570 ;
    LAYER Metal2 ;
      RECT 6.400 1.810 28.550 5.810 ;
      RECT 30.550 1.810 52.700 5.810 ;
      RECT 14.970 6.410 16.610 8.050 ;
      RECT 42.490 6.410 44.130 8.050 ;
    LAYER Metal3 ;
      RECT 14.970 6.410 16.610 8.050 ;
      RECT 42.490 6.410 44.130 8.050 ;
    LAYER Metal4 ;
      RECT 14.970 6.410 16.610 8.050 ;
      RECT 42.490 6.410 44.130 8.050 ;
    LAYER Metal5 ;
      RECT 14.970 6.410 16.610 8.050 ;
      RECT 42.490 6.410 44.130 8.050 ;
      RECT 3.030 8.650 28.550 34.170 ;
      RECT 30.550 8.650 56.070 34.170 ;
    LAYER TopMetal1 ;
      RECT 14.650 6.090 16.930 9.440 ;
      RECT 42.170 6.090 44.450 9.440 ;
      RECT 3.820 9.440 27.760 33.380 ;
      RECT 31.340 9.440 55.280 33.380 ;
  END
END varactor

END LIBRARY
