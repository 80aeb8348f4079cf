VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO varactor
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN varactor 0 0 ;
  SIZE 60.240 BY 38.170 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.030 34.740 29.120 35.740 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 31.120 34.740 57.210 35.740 ;
    END
  END OUTN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.120 1.810 31.120 5.810 ;
    END
  END VTUNE
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.120 36.240 31.120 36.540 ;
    END
  END VBIAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 60.210 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 37.540 ;
      RECT 59.610 0.630 60.210 38.140 ;
      RECT 6.290 1.810 6.500 5.810 ;
      RECT 7.170 1.810 7.380 5.810 ;
      RECT 8.050 1.810 8.260 5.810 ;
      RECT 8.930 1.810 9.140 5.810 ;
      RECT 9.810 1.810 10.020 5.810 ;
      RECT 10.690 1.810 10.900 5.810 ;
      RECT 11.570 1.810 11.780 5.810 ;
      RECT 12.450 1.810 12.660 5.810 ;
      RECT 13.330 1.810 13.540 5.810 ;
      RECT 14.210 1.810 14.420 5.810 ;
      RECT 15.090 1.810 15.300 5.810 ;
      RECT 15.970 1.810 16.180 5.810 ;
      RECT 16.850 1.810 17.060 5.810 ;
      RECT 17.730 1.810 17.940 5.810 ;
      RECT 18.610 1.810 18.820 5.810 ;
      RECT 19.490 1.810 19.700 5.810 ;
      RECT 20.370 1.810 20.580 5.810 ;
      RECT 21.250 1.810 21.460 5.810 ;
      RECT 22.130 1.810 22.340 5.810 ;
      RECT 23.010 1.810 23.220 5.810 ;
      RECT 23.890 1.810 24.100 5.810 ;
      RECT 24.770 1.810 24.980 5.810 ;
      RECT 25.650 1.810 25.860 5.810 ;
      RECT 34.380 1.810 34.590 5.810 ;
      RECT 35.260 1.810 35.470 5.810 ;
      RECT 36.140 1.810 36.350 5.810 ;
      RECT 37.020 1.810 37.230 5.810 ;
      RECT 37.900 1.810 38.110 5.810 ;
      RECT 38.780 1.810 38.990 5.810 ;
      RECT 39.660 1.810 39.870 5.810 ;
      RECT 40.540 1.810 40.750 5.810 ;
      RECT 41.420 1.810 41.630 5.810 ;
      RECT 42.300 1.810 42.510 5.810 ;
      RECT 43.180 1.810 43.390 5.810 ;
      RECT 44.060 1.810 44.270 5.810 ;
      RECT 44.940 1.810 45.150 5.810 ;
      RECT 45.820 1.810 46.030 5.810 ;
      RECT 46.700 1.810 46.910 5.810 ;
      RECT 47.580 1.810 47.790 5.810 ;
      RECT 48.460 1.810 48.670 5.810 ;
      RECT 49.340 1.810 49.550 5.810 ;
      RECT 50.220 1.810 50.430 5.810 ;
      RECT 51.100 1.810 51.310 5.810 ;
      RECT 51.980 1.810 52.190 5.810 ;
      RECT 52.860 1.810 53.070 5.810 ;
      RECT 53.740 1.810 53.950 5.810 ;
      RECT 1.850 6.110 25.565 6.410 ;
      RECT 34.675 6.110 58.390 6.410 ;
      RECT 15.255 6.410 16.895 8.050 ;
      RECT 43.345 6.410 44.985 8.050 ;
      RECT 1.850 25.900 2.310 36.540 ;
      RECT 57.930 25.900 58.390 36.540 ;
      RECT 2.310 36.240 29.120 36.540 ;
      RECT 31.120 36.240 57.930 36.540 ;
      RECT 0.030 37.540 59.610 38.140 ;
    LAYER Metal2 ;
      RECT 6.245 1.810 29.120 5.810 ;
      RECT 31.120 1.810 53.995 5.810 ;
      RECT 15.255 6.410 16.895 8.050 ;
      RECT 43.345 6.410 44.985 8.050 ;
    LAYER Metal3 ;
      RECT 15.255 6.410 16.895 8.050 ;
      RECT 43.345 6.410 44.985 8.050 ;
    LAYER Metal4 ;
      RECT 15.255 6.410 16.895 8.050 ;
      RECT 43.345 6.410 44.985 8.050 ;
    LAYER Metal5 ;
      RECT 15.255 6.410 16.895 8.050 ;
      RECT 43.345 6.410 44.985 8.050 ;
      RECT 3.030 8.650 29.120 34.740 ;
      RECT 31.120 8.650 57.210 34.740 ;
    LAYER TopMetal1 ;
      RECT 14.935 6.090 17.215 9.725 ;
      RECT 43.025 6.090 45.305 9.725 ;
      RECT 4.105 9.725 28.045 33.665 ;
      RECT 32.195 9.725 56.135 33.665 ;
  END
END varactor

END LIBRARY
