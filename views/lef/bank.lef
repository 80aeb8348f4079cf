VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bank
  CLASS BLOCK ;
  ORIGIN 16.880 43.140 ;
  FOREIGN bank 0 0 ;
  SIZE 38.890 BY 97.380 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -14.250 -12.520 -2.550 23.620 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.550 -12.520 14.250 23.620 ;
    END
  END OUTN
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 -13.320 0.150 -13.020 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 24.120 0.150 24.420 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -15.250 -14.220 -14.850 25.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -16.850 -43.110 21.980 -42.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -16.850 -42.510 -16.250 53.610 ;
      RECT 21.380 -42.510 21.980 53.610 ;
      RECT -16.250 -17.170 -13.600 -16.170 ;
      RECT -13.275 -17.170 -13.065 -16.170 ;
      RECT -12.000 -16.040 -11.540 -15.740 ;
      RECT -3.020 -16.040 -2.560 -15.740 ;
      RECT 2.560 -16.040 3.020 -15.740 ;
      RECT 4.060 -16.040 4.520 -15.740 ;
      RECT -0.980 -16.020 -0.520 -15.720 ;
      RECT 0.520 -16.020 0.980 -15.720 ;
      RECT -4.520 -16.000 -4.060 -15.700 ;
      RECT 19.700 -16.000 21.380 -15.700 ;
      RECT -13.555 -15.850 -13.295 -13.320 ;
      RECT -11.920 -15.740 -11.620 -13.820 ;
      RECT -2.940 -15.740 -2.640 -14.720 ;
      RECT 2.640 -15.740 2.940 -14.720 ;
      RECT 4.140 -15.740 4.440 -14.720 ;
      RECT -4.440 -15.700 -4.140 -14.720 ;
      RECT -0.150 -13.020 0.150 -9.930 ;
      RECT -1.930 -9.930 1.930 -9.670 ;
      RECT -1.930 -9.670 -1.730 -4.310 ;
      RECT 1.730 -9.670 1.930 -4.310 ;
      RECT -2.680 -9.370 -2.380 -3.970 ;
      RECT 2.380 -9.370 2.680 -3.970 ;
      RECT -1.500 -9.325 1.500 -9.115 ;
      RECT -1.500 -8.815 1.500 -8.605 ;
      RECT -1.500 -8.305 1.500 -8.095 ;
      RECT -1.500 -7.795 1.500 -7.585 ;
      RECT -1.500 -7.285 1.500 -7.075 ;
      RECT -1.500 -6.775 1.500 -6.565 ;
      RECT -1.500 -6.265 1.500 -6.055 ;
      RECT -1.500 -5.755 1.500 -5.545 ;
      RECT -1.500 -5.245 1.500 -5.035 ;
      RECT -1.500 -4.735 1.500 -4.525 ;
      RECT -1.500 -4.225 1.500 -4.015 ;
      RECT -2.680 6.970 -2.380 17.470 ;
      RECT 2.380 6.970 2.680 17.470 ;
      RECT -1.500 7.015 1.500 7.225 ;
      RECT -1.930 7.310 -1.730 17.770 ;
      RECT 1.730 7.310 1.930 17.770 ;
      RECT -1.500 7.525 1.500 7.735 ;
      RECT -1.500 8.035 1.500 8.245 ;
      RECT -1.500 8.545 1.500 8.755 ;
      RECT -1.500 9.055 1.500 9.265 ;
      RECT -1.500 9.565 1.500 9.775 ;
      RECT -1.500 10.075 1.500 10.285 ;
      RECT -1.500 10.585 1.500 10.795 ;
      RECT -1.500 11.095 1.500 11.305 ;
      RECT -1.500 11.605 1.500 11.815 ;
      RECT -1.500 12.115 1.500 12.325 ;
      RECT -1.500 12.625 1.500 12.835 ;
      RECT -1.500 13.135 1.500 13.345 ;
      RECT -1.500 13.645 1.500 13.855 ;
      RECT -1.500 14.155 1.500 14.365 ;
      RECT -1.500 14.665 1.500 14.875 ;
      RECT -1.500 15.175 1.500 15.385 ;
      RECT -1.500 15.685 1.500 15.895 ;
      RECT -1.500 16.195 1.500 16.405 ;
      RECT -1.500 16.705 1.500 16.915 ;
      RECT -1.500 17.215 1.500 17.425 ;
      RECT -1.930 17.770 1.930 18.030 ;
      RECT -0.150 18.030 0.150 24.120 ;
      RECT -13.555 24.420 -13.295 26.950 ;
      RECT -11.920 24.920 -11.620 26.840 ;
      RECT -4.440 25.820 -4.140 26.800 ;
      RECT -2.940 25.820 -2.640 26.840 ;
      RECT 2.640 25.820 2.940 26.840 ;
      RECT 4.140 25.820 4.440 26.840 ;
      RECT -4.520 26.800 -4.060 27.100 ;
      RECT 19.700 26.800 21.380 27.100 ;
      RECT -0.980 26.820 -0.520 27.120 ;
      RECT 0.520 26.820 0.980 27.120 ;
      RECT -12.000 26.840 -11.540 27.140 ;
      RECT -3.020 26.840 -2.560 27.140 ;
      RECT 2.560 26.840 3.020 27.140 ;
      RECT 4.060 26.840 4.520 27.140 ;
      RECT -16.250 27.270 -13.600 28.270 ;
      RECT -13.275 27.270 -13.065 28.270 ;
      RECT -16.850 53.610 21.980 54.210 ;
    LAYER Metal2 ;
      RECT -13.370 -17.170 -12.970 -14.720 ;
      RECT -0.900 -16.015 -0.600 -9.370 ;
      RECT 0.600 -16.015 0.900 -9.370 ;
      RECT -4.490 -15.120 -4.090 -14.720 ;
      RECT -2.990 -15.120 -2.590 -14.720 ;
      RECT 2.590 -15.120 2.990 -14.720 ;
      RECT 4.090 -15.120 4.490 -14.720 ;
      RECT -11.970 -14.220 -11.570 -13.820 ;
      RECT -1.950 -9.370 -0.150 -3.970 ;
      RECT 0.150 -9.370 1.950 -3.970 ;
      RECT -1.950 6.970 -0.150 17.470 ;
      RECT 0.150 6.970 1.950 17.470 ;
      RECT -0.900 17.470 -0.600 27.115 ;
      RECT 0.600 17.470 0.900 27.115 ;
      RECT -11.970 24.920 -11.570 25.320 ;
      RECT -13.370 25.820 -12.970 28.270 ;
      RECT -4.490 25.820 -4.090 26.220 ;
      RECT -2.990 25.820 -2.590 26.220 ;
      RECT 2.590 25.820 2.990 26.220 ;
      RECT 4.090 25.820 4.490 26.220 ;
    LAYER Metal3 ;
      RECT -13.370 -15.120 4.490 -14.720 ;
      RECT -14.850 -14.220 -11.570 -13.820 ;
      RECT -1.950 -8.860 -1.330 -4.480 ;
      RECT 1.330 -8.860 1.950 -4.480 ;
      RECT -1.950 7.480 -1.330 16.960 ;
      RECT 1.330 7.480 1.950 16.960 ;
      RECT -14.850 24.920 -11.570 25.320 ;
      RECT -13.370 25.820 4.490 26.220 ;
    LAYER Metal4 ;
      RECT -1.950 -8.860 -1.330 -4.480 ;
      RECT 1.330 -8.860 1.950 -4.480 ;
      RECT -1.950 7.480 -1.330 16.960 ;
      RECT 1.330 7.480 1.950 16.960 ;
    LAYER Metal5 ;
      RECT -1.950 -8.860 -1.330 -4.480 ;
      RECT 1.330 -8.860 1.950 -4.480 ;
      RECT -1.950 7.480 -1.330 16.960 ;
      RECT 1.330 7.480 1.950 16.960 ;
    LAYER TopMetal1 ;
      RECT -13.440 -11.710 -3.360 -1.630 ;
      RECT 3.360 -11.710 13.440 -1.630 ;
      RECT -3.360 -9.370 -0.820 -3.970 ;
      RECT 0.820 -9.370 3.360 -3.970 ;
      RECT -13.440 1.630 -3.360 22.810 ;
      RECT 3.360 1.630 13.440 22.810 ;
      RECT -3.360 6.970 -0.820 17.470 ;
      RECT 0.820 6.970 3.360 17.470 ;
  END
END bank

END LIBRARY
