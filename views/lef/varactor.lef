VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO varactor
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN varactor 0 0 ;
  SIZE 65.600 BY 40.850 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.030 37.420 31.800 38.420 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 33.800 37.420 62.570 38.420 ;
    END
  END OUTN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.800 1.810 33.800 5.810 ;
    END
  END VTUNE
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.800 38.920 33.800 39.220 ;
    END
  END VBIAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 65.570 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 40.220 ;
      RECT 64.970 0.630 65.570 40.820 ;
      RECT 5.430 1.810 5.640 5.810 ;
      RECT 6.310 1.810 6.520 5.810 ;
      RECT 7.190 1.810 7.400 5.810 ;
      RECT 8.070 1.810 8.280 5.810 ;
      RECT 8.950 1.810 9.160 5.810 ;
      RECT 9.830 1.810 10.040 5.810 ;
      RECT 10.710 1.810 10.920 5.810 ;
      RECT 11.590 1.810 11.800 5.810 ;
      RECT 12.470 1.810 12.680 5.810 ;
      RECT 13.350 1.810 13.560 5.810 ;
      RECT 14.230 1.810 14.440 5.810 ;
      RECT 15.110 1.810 15.320 5.810 ;
      RECT 15.990 1.810 16.200 5.810 ;
      RECT 16.870 1.810 17.080 5.810 ;
      RECT 17.750 1.810 17.960 5.810 ;
      RECT 18.630 1.810 18.840 5.810 ;
      RECT 19.510 1.810 19.720 5.810 ;
      RECT 20.390 1.810 20.600 5.810 ;
      RECT 21.270 1.810 21.480 5.810 ;
      RECT 22.150 1.810 22.360 5.810 ;
      RECT 23.030 1.810 23.240 5.810 ;
      RECT 23.910 1.810 24.120 5.810 ;
      RECT 24.790 1.810 25.000 5.810 ;
      RECT 25.670 1.810 25.880 5.810 ;
      RECT 26.550 1.810 26.760 5.810 ;
      RECT 27.430 1.810 27.640 5.810 ;
      RECT 28.310 1.810 28.520 5.810 ;
      RECT 29.190 1.810 29.400 5.810 ;
      RECT 36.200 1.810 36.410 5.810 ;
      RECT 37.080 1.810 37.290 5.810 ;
      RECT 37.960 1.810 38.170 5.810 ;
      RECT 38.840 1.810 39.050 5.810 ;
      RECT 39.720 1.810 39.930 5.810 ;
      RECT 40.600 1.810 40.810 5.810 ;
      RECT 41.480 1.810 41.690 5.810 ;
      RECT 42.360 1.810 42.570 5.810 ;
      RECT 43.240 1.810 43.450 5.810 ;
      RECT 44.120 1.810 44.330 5.810 ;
      RECT 45.000 1.810 45.210 5.810 ;
      RECT 45.880 1.810 46.090 5.810 ;
      RECT 46.760 1.810 46.970 5.810 ;
      RECT 47.640 1.810 47.850 5.810 ;
      RECT 48.520 1.810 48.730 5.810 ;
      RECT 49.400 1.810 49.610 5.810 ;
      RECT 50.280 1.810 50.490 5.810 ;
      RECT 51.160 1.810 51.370 5.810 ;
      RECT 52.040 1.810 52.250 5.810 ;
      RECT 52.920 1.810 53.130 5.810 ;
      RECT 53.800 1.810 54.010 5.810 ;
      RECT 54.680 1.810 54.890 5.810 ;
      RECT 55.560 1.810 55.770 5.810 ;
      RECT 56.440 1.810 56.650 5.810 ;
      RECT 57.320 1.810 57.530 5.810 ;
      RECT 58.200 1.810 58.410 5.810 ;
      RECT 59.080 1.810 59.290 5.810 ;
      RECT 59.960 1.810 60.170 5.810 ;
      RECT 1.850 6.110 29.105 6.410 ;
      RECT 36.495 6.110 63.750 6.410 ;
      RECT 16.595 6.410 18.235 8.050 ;
      RECT 47.365 6.410 49.005 8.050 ;
      RECT 1.850 25.900 2.310 39.220 ;
      RECT 63.290 25.900 63.750 39.220 ;
      RECT 2.310 38.920 31.800 39.220 ;
      RECT 33.800 38.920 63.290 39.220 ;
      RECT 0.030 40.220 64.970 40.820 ;
    LAYER Metal2 ;
      RECT 5.385 1.810 31.800 5.810 ;
      RECT 33.800 1.810 60.215 5.810 ;
      RECT 16.595 6.410 18.235 8.050 ;
      RECT 47.365 6.410 49.005 8.050 ;
    LAYER Metal3 ;
      RECT 16.595 6.410 18.235 8.050 ;
      RECT 47.365 6.410 49.005 8.050 ;
    LAYER Metal4 ;
      RECT 16.595 6.410 18.235 8.050 ;
      RECT 47.365 6.410 49.005 8.050 ;
    LAYER Metal5 ;
      RECT 16.595 6.410 18.235 8.050 ;
      RECT 47.365 6.410 49.005 8.050 ;
      RECT 3.030 8.650 31.800 37.420 ;
      RECT 33.800 8.650 62.570 37.420 ;
    LAYER TopMetal1 ;
      RECT 16.275 6.090 18.555 9.805 ;
      RECT 47.045 6.090 49.325 9.805 ;
      RECT 4.185 9.805 30.645 36.265 ;
      RECT 34.955 9.805 61.415 36.265 ;
  END
END varactor

END LIBRARY
