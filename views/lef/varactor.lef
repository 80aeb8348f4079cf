VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO varactor
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN varactor 0 0 ;
  SIZE 62.460 BY 47.280 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.030 35.850 30.230 36.850 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 32.230 35.850 59.430 36.850 ;
    END
  END OUTN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.230 1.810 32.230 5.810 ;
    END
  END VTUNE
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.230 45.170 32.230 45.470 ;
    END
  END VBIAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 62.430 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 46.650 ;
      RECT 61.830 0.630 62.430 47.250 ;
      RECT 5.965 1.810 6.175 5.810 ;
      RECT 6.845 1.810 7.055 5.810 ;
      RECT 7.725 1.810 7.935 5.810 ;
      RECT 8.605 1.810 8.815 5.810 ;
      RECT 9.485 1.810 9.695 5.810 ;
      RECT 10.365 1.810 10.575 5.810 ;
      RECT 11.245 1.810 11.455 5.810 ;
      RECT 12.125 1.810 12.335 5.810 ;
      RECT 13.005 1.810 13.215 5.810 ;
      RECT 13.885 1.810 14.095 5.810 ;
      RECT 14.765 1.810 14.975 5.810 ;
      RECT 15.645 1.810 15.855 5.810 ;
      RECT 16.525 1.810 16.735 5.810 ;
      RECT 17.405 1.810 17.615 5.810 ;
      RECT 18.285 1.810 18.495 5.810 ;
      RECT 19.165 1.810 19.375 5.810 ;
      RECT 20.045 1.810 20.255 5.810 ;
      RECT 20.925 1.810 21.135 5.810 ;
      RECT 21.805 1.810 22.015 5.810 ;
      RECT 22.685 1.810 22.895 5.810 ;
      RECT 23.565 1.810 23.775 5.810 ;
      RECT 24.445 1.810 24.655 5.810 ;
      RECT 25.325 1.810 25.535 5.810 ;
      RECT 26.205 1.810 26.415 5.810 ;
      RECT 27.085 1.810 27.295 5.810 ;
      RECT 35.165 1.810 35.375 5.810 ;
      RECT 36.045 1.810 36.255 5.810 ;
      RECT 36.925 1.810 37.135 5.810 ;
      RECT 37.805 1.810 38.015 5.810 ;
      RECT 38.685 1.810 38.895 5.810 ;
      RECT 39.565 1.810 39.775 5.810 ;
      RECT 40.445 1.810 40.655 5.810 ;
      RECT 41.325 1.810 41.535 5.810 ;
      RECT 42.205 1.810 42.415 5.810 ;
      RECT 43.085 1.810 43.295 5.810 ;
      RECT 43.965 1.810 44.175 5.810 ;
      RECT 44.845 1.810 45.055 5.810 ;
      RECT 45.725 1.810 45.935 5.810 ;
      RECT 46.605 1.810 46.815 5.810 ;
      RECT 47.485 1.810 47.695 5.810 ;
      RECT 48.365 1.810 48.575 5.810 ;
      RECT 49.245 1.810 49.455 5.810 ;
      RECT 50.125 1.810 50.335 5.810 ;
      RECT 51.005 1.810 51.215 5.810 ;
      RECT 51.885 1.810 52.095 5.810 ;
      RECT 52.765 1.810 52.975 5.810 ;
      RECT 53.645 1.810 53.855 5.810 ;
      RECT 54.525 1.810 54.735 5.810 ;
      RECT 55.405 1.810 55.615 5.810 ;
      RECT 56.285 1.810 56.495 5.810 ;
      RECT 1.850 6.110 27.000 6.410 ;
      RECT 35.460 6.110 60.610 6.410 ;
      RECT 15.810 6.410 17.450 8.050 ;
      RECT 45.010 6.410 46.650 8.050 ;
      RECT 1.850 45.170 30.230 45.470 ;
      RECT 32.230 45.170 60.610 45.470 ;
      RECT 0.030 46.650 61.830 47.250 ;
    LAYER Metal2 ;
      RECT 5.920 1.810 30.230 5.810 ;
      RECT 32.230 1.810 56.540 5.810 ;
      RECT 15.810 6.410 17.450 8.050 ;
      RECT 45.010 6.410 46.650 8.050 ;
    LAYER Metal3 ;
      RECT 15.810 6.410 17.450 8.050 ;
      RECT 45.010 6.410 46.650 8.050 ;
    LAYER Metal4 ;
      RECT 15.810 6.410 17.450 8.050 ;
      RECT 45.010 6.410 46.650 8.050 ;
    LAYER Metal5 ;
      RECT 15.810 6.410 17.450 8.050 ;
      RECT 45.010 6.410 46.650 8.050 ;
      RECT 3.030 8.650 30.230 35.850 ;
      RECT 32.230 8.650 59.430 35.850 ;
    LAYER TopMetal1 ;
      RECT 15.490 6.090 17.770 9.650 ;
      RECT 44.690 6.090 46.970 9.650 ;
      RECT 4.030 9.650 29.230 34.850 ;
      RECT 33.230 9.650 58.430 34.850 ;
  END
END varactor

END LIBRARY
