VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bank
  CLASS BLOCK ;
  ORIGIN 17.130 43.330 ;
  FOREIGN bank 0 0 ;
  SIZE 33.260 BY 98.010 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -14.500 -12.770 -2.550 24.120 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.550 -12.770 14.500 24.120 ;
    END
  END OUTN
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 -13.570 0.150 -13.270 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 24.620 0.150 24.920 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -15.500 -14.470 -15.100 25.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -17.100 -43.300 16.100 -42.700 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -17.100 -42.700 -16.500 54.050 ;
      RECT 15.500 -42.700 16.100 54.050 ;
      RECT -16.500 -17.420 -13.600 -16.420 ;
      RECT -13.275 -17.420 -13.065 -16.420 ;
      RECT -12.000 -16.290 -11.540 -15.990 ;
      RECT -3.020 -16.290 -2.560 -15.990 ;
      RECT 2.560 -16.290 3.020 -15.990 ;
      RECT 4.060 -16.290 4.520 -15.990 ;
      RECT -0.980 -16.270 -0.520 -15.970 ;
      RECT 0.520 -16.270 0.980 -15.970 ;
      RECT -4.520 -16.250 -4.060 -15.950 ;
      RECT 11.540 -16.250 15.500 -15.950 ;
      RECT -13.555 -16.100 -13.295 -13.570 ;
      RECT -11.920 -15.990 -11.620 -14.070 ;
      RECT -2.940 -15.990 -2.640 -14.970 ;
      RECT 2.640 -15.990 2.940 -14.970 ;
      RECT 4.140 -15.990 4.440 -14.970 ;
      RECT -4.440 -15.950 -4.140 -14.970 ;
      RECT -0.150 -13.270 0.150 -10.310 ;
      RECT -1.930 -10.310 1.930 -10.050 ;
      RECT -1.930 -10.050 -1.730 -4.180 ;
      RECT 1.730 -10.050 1.930 -4.180 ;
      RECT -2.680 -9.750 -2.380 -3.840 ;
      RECT 2.380 -9.750 2.680 -3.840 ;
      RECT -1.500 -9.705 1.500 -9.495 ;
      RECT -1.500 -9.195 1.500 -8.985 ;
      RECT -1.500 -8.685 1.500 -8.475 ;
      RECT -1.500 -8.175 1.500 -7.965 ;
      RECT -1.500 -7.665 1.500 -7.455 ;
      RECT -1.500 -7.155 1.500 -6.945 ;
      RECT -1.500 -6.645 1.500 -6.435 ;
      RECT -1.500 -6.135 1.500 -5.925 ;
      RECT -1.500 -5.625 1.500 -5.415 ;
      RECT -1.500 -5.115 1.500 -4.905 ;
      RECT -1.500 -4.605 1.500 -4.395 ;
      RECT -1.500 -4.095 1.500 -3.885 ;
      RECT -2.680 6.710 -2.380 18.230 ;
      RECT 2.380 6.710 2.680 18.230 ;
      RECT -1.500 6.755 1.500 6.965 ;
      RECT -1.930 7.050 -1.730 18.530 ;
      RECT 1.730 7.050 1.930 18.530 ;
      RECT -1.500 7.265 1.500 7.475 ;
      RECT -1.500 7.775 1.500 7.985 ;
      RECT -1.500 8.285 1.500 8.495 ;
      RECT -1.500 8.795 1.500 9.005 ;
      RECT -1.500 9.305 1.500 9.515 ;
      RECT -1.500 9.815 1.500 10.025 ;
      RECT -1.500 10.325 1.500 10.535 ;
      RECT -1.500 10.835 1.500 11.045 ;
      RECT -1.500 11.345 1.500 11.555 ;
      RECT -1.500 11.855 1.500 12.065 ;
      RECT -1.500 12.365 1.500 12.575 ;
      RECT -1.500 12.875 1.500 13.085 ;
      RECT -1.500 13.385 1.500 13.595 ;
      RECT -1.500 13.895 1.500 14.105 ;
      RECT -1.500 14.405 1.500 14.615 ;
      RECT -1.500 14.915 1.500 15.125 ;
      RECT -1.500 15.425 1.500 15.635 ;
      RECT -1.500 15.935 1.500 16.145 ;
      RECT -1.500 16.445 1.500 16.655 ;
      RECT -1.500 16.955 1.500 17.165 ;
      RECT -1.500 17.465 1.500 17.675 ;
      RECT -1.500 17.975 1.500 18.185 ;
      RECT -1.930 18.530 1.930 18.790 ;
      RECT -0.150 18.790 0.150 24.620 ;
      RECT -13.555 24.920 -13.295 27.450 ;
      RECT -11.920 25.420 -11.620 27.340 ;
      RECT -4.440 26.320 -4.140 27.300 ;
      RECT -2.940 26.320 -2.640 27.340 ;
      RECT 2.640 26.320 2.940 27.340 ;
      RECT 4.140 26.320 4.440 27.340 ;
      RECT -4.520 27.300 -4.060 27.600 ;
      RECT 11.540 27.300 15.500 27.600 ;
      RECT -0.980 27.320 -0.520 27.620 ;
      RECT 0.520 27.320 0.980 27.620 ;
      RECT -12.000 27.340 -11.540 27.640 ;
      RECT -3.020 27.340 -2.560 27.640 ;
      RECT 2.560 27.340 3.020 27.640 ;
      RECT 4.060 27.340 4.520 27.640 ;
      RECT -16.500 27.770 -13.600 28.770 ;
      RECT -13.275 27.770 -13.065 28.770 ;
      RECT -17.100 54.050 16.100 54.650 ;
    LAYER Metal2 ;
      RECT -13.370 -17.420 -12.970 -14.970 ;
      RECT -0.900 -16.265 -0.600 -9.750 ;
      RECT 0.600 -16.265 0.900 -9.750 ;
      RECT -4.490 -15.370 -4.090 -14.970 ;
      RECT -2.990 -15.370 -2.590 -14.970 ;
      RECT 2.590 -15.370 2.990 -14.970 ;
      RECT 4.090 -15.370 4.490 -14.970 ;
      RECT -11.970 -14.470 -11.570 -14.070 ;
      RECT -1.950 -9.750 -0.150 -3.840 ;
      RECT 0.150 -9.750 1.950 -3.840 ;
      RECT -1.950 6.710 -0.150 18.230 ;
      RECT 0.150 6.710 1.950 18.230 ;
      RECT -0.900 18.230 -0.600 27.615 ;
      RECT 0.600 18.230 0.900 27.615 ;
      RECT -11.970 25.420 -11.570 25.820 ;
      RECT -13.370 26.320 -12.970 28.770 ;
      RECT -4.490 26.320 -4.090 26.720 ;
      RECT -2.990 26.320 -2.590 26.720 ;
      RECT 2.590 26.320 2.990 26.720 ;
      RECT 4.090 26.320 4.490 26.720 ;
    LAYER Metal3 ;
      RECT -13.370 -15.370 4.490 -14.970 ;
      RECT -15.100 -14.470 -11.570 -14.070 ;
      RECT -1.950 -9.240 -1.330 -4.350 ;
      RECT 1.330 -9.240 1.950 -4.350 ;
      RECT -1.950 7.220 -1.330 17.720 ;
      RECT 1.330 7.220 1.950 17.720 ;
      RECT -15.100 25.420 -11.570 25.820 ;
      RECT -13.370 26.320 4.490 26.720 ;
    LAYER Metal4 ;
      RECT -1.950 -9.240 -1.330 -4.350 ;
      RECT 1.330 -9.240 1.950 -4.350 ;
      RECT -1.950 7.220 -1.330 17.720 ;
      RECT 1.330 7.220 1.950 17.720 ;
    LAYER Metal5 ;
      RECT -1.950 -9.240 -1.330 -4.350 ;
      RECT 1.330 -9.240 1.950 -4.350 ;
      RECT -1.950 7.220 -1.330 17.720 ;
      RECT 1.330 7.220 1.950 17.720 ;
    LAYER TopMetal1 ;
      RECT -13.565 -11.835 -3.485 -1.755 ;
      RECT 3.485 -11.835 13.565 -1.755 ;
      RECT -3.485 -9.750 -0.820 -3.840 ;
      RECT 0.820 -9.750 3.485 -3.840 ;
      RECT -13.565 1.755 -3.485 23.185 ;
      RECT 3.485 1.755 13.565 23.185 ;
      RECT -3.485 6.710 -0.820 18.230 ;
      RECT 0.820 6.710 3.485 18.230 ;
  END
END bank

END LIBRARY
