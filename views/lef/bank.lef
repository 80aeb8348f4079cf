VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bank
  CLASS BLOCK ;
  ORIGIN 17.410 43.670 ;
  FOREIGN bank 0 0 ;
  SIZE 39.420 BY 98.970 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -14.780 -13.050 -2.550 24.680 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.550 -13.050 14.780 24.680 ;
    END
  END OUTN
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 -13.850 0.150 -13.550 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 25.180 0.150 25.480 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -15.780 -14.750 -15.380 26.380 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -17.380 -43.640 21.980 -43.040 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -17.380 -43.040 -16.780 54.670 ;
      RECT 21.380 -43.040 21.980 54.670 ;
      RECT -16.780 -17.700 -13.600 -16.700 ;
      RECT -13.275 -17.700 -13.065 -16.700 ;
      RECT -12.000 -16.570 -11.540 -16.270 ;
      RECT -3.020 -16.570 -2.560 -16.270 ;
      RECT 2.560 -16.570 3.020 -16.270 ;
      RECT 4.060 -16.570 4.520 -16.270 ;
      RECT -0.980 -16.550 -0.520 -16.250 ;
      RECT 0.520 -16.550 0.980 -16.250 ;
      RECT -4.520 -16.530 -4.060 -16.230 ;
      RECT 19.700 -16.530 21.380 -16.230 ;
      RECT -13.555 -16.380 -13.295 -13.850 ;
      RECT -11.920 -16.270 -11.620 -14.350 ;
      RECT -2.940 -16.270 -2.640 -15.250 ;
      RECT 2.640 -16.270 2.940 -15.250 ;
      RECT 4.140 -16.270 4.440 -15.250 ;
      RECT -4.440 -16.230 -4.140 -15.250 ;
      RECT -0.150 -13.550 0.150 -10.705 ;
      RECT -1.930 -10.705 1.930 -10.445 ;
      RECT -1.930 -10.445 -1.730 -4.065 ;
      RECT 1.730 -10.445 1.930 -4.065 ;
      RECT -2.680 -10.145 -2.380 -3.725 ;
      RECT 2.380 -10.145 2.680 -3.725 ;
      RECT -1.500 -10.100 1.500 -9.890 ;
      RECT -1.500 -9.590 1.500 -9.380 ;
      RECT -1.500 -9.080 1.500 -8.870 ;
      RECT -1.500 -8.570 1.500 -8.360 ;
      RECT -1.500 -8.060 1.500 -7.850 ;
      RECT -1.500 -7.550 1.500 -7.340 ;
      RECT -1.500 -7.040 1.500 -6.830 ;
      RECT -1.500 -6.530 1.500 -6.320 ;
      RECT -1.500 -6.020 1.500 -5.810 ;
      RECT -1.500 -5.510 1.500 -5.300 ;
      RECT -1.500 -5.000 1.500 -4.790 ;
      RECT -1.500 -4.490 1.500 -4.280 ;
      RECT -1.500 -3.980 1.500 -3.770 ;
      RECT -2.680 6.480 -2.380 19.020 ;
      RECT 2.380 6.480 2.680 19.020 ;
      RECT -1.500 6.525 1.500 6.735 ;
      RECT -1.930 6.820 -1.730 19.320 ;
      RECT 1.730 6.820 1.930 19.320 ;
      RECT -1.500 7.035 1.500 7.245 ;
      RECT -1.500 7.545 1.500 7.755 ;
      RECT -1.500 8.055 1.500 8.265 ;
      RECT -1.500 8.565 1.500 8.775 ;
      RECT -1.500 9.075 1.500 9.285 ;
      RECT -1.500 9.585 1.500 9.795 ;
      RECT -1.500 10.095 1.500 10.305 ;
      RECT -1.500 10.605 1.500 10.815 ;
      RECT -1.500 11.115 1.500 11.325 ;
      RECT -1.500 11.625 1.500 11.835 ;
      RECT -1.500 12.135 1.500 12.345 ;
      RECT -1.500 12.645 1.500 12.855 ;
      RECT -1.500 13.155 1.500 13.365 ;
      RECT -1.500 13.665 1.500 13.875 ;
      RECT -1.500 14.175 1.500 14.385 ;
      RECT -1.500 14.685 1.500 14.895 ;
      RECT -1.500 15.195 1.500 15.405 ;
      RECT -1.500 15.705 1.500 15.915 ;
      RECT -1.500 16.215 1.500 16.425 ;
      RECT -1.500 16.725 1.500 16.935 ;
      RECT -1.500 17.235 1.500 17.445 ;
      RECT -1.500 17.745 1.500 17.955 ;
      RECT -1.500 18.255 1.500 18.465 ;
      RECT -1.500 18.765 1.500 18.975 ;
      RECT -1.930 19.320 1.930 19.580 ;
      RECT -0.150 19.580 0.150 25.180 ;
      RECT -13.555 25.480 -13.295 28.010 ;
      RECT -11.920 25.980 -11.620 27.900 ;
      RECT -4.440 26.880 -4.140 27.860 ;
      RECT -2.940 26.880 -2.640 27.900 ;
      RECT 2.640 26.880 2.940 27.900 ;
      RECT 4.140 26.880 4.440 27.900 ;
      RECT -4.520 27.860 -4.060 28.160 ;
      RECT 19.700 27.860 21.380 28.160 ;
      RECT -0.980 27.880 -0.520 28.180 ;
      RECT 0.520 27.880 0.980 28.180 ;
      RECT -12.000 27.900 -11.540 28.200 ;
      RECT -3.020 27.900 -2.560 28.200 ;
      RECT 2.560 27.900 3.020 28.200 ;
      RECT 4.060 27.900 4.520 28.200 ;
      RECT -16.780 28.330 -13.600 29.330 ;
      RECT -13.275 28.330 -13.065 29.330 ;
      RECT -17.380 54.670 21.980 55.270 ;
    LAYER Metal2 ;
      RECT -13.370 -17.700 -12.970 -15.250 ;
      RECT -0.900 -16.545 -0.600 -10.145 ;
      RECT 0.600 -16.545 0.900 -10.145 ;
      RECT -4.490 -15.650 -4.090 -15.250 ;
      RECT -2.990 -15.650 -2.590 -15.250 ;
      RECT 2.590 -15.650 2.990 -15.250 ;
      RECT 4.090 -15.650 4.490 -15.250 ;
      RECT -11.970 -14.750 -11.570 -14.350 ;
      RECT -1.950 -10.145 -0.150 -3.725 ;
      RECT 0.150 -10.145 1.950 -3.725 ;
      RECT -1.950 6.480 -0.150 19.020 ;
      RECT 0.150 6.480 1.950 19.020 ;
      RECT -0.900 19.020 -0.600 28.175 ;
      RECT 0.600 19.020 0.900 28.175 ;
      RECT -11.970 25.980 -11.570 26.380 ;
      RECT -13.370 26.880 -12.970 29.330 ;
      RECT -4.490 26.880 -4.090 27.280 ;
      RECT -2.990 26.880 -2.590 27.280 ;
      RECT 2.590 26.880 2.990 27.280 ;
      RECT 4.090 26.880 4.490 27.280 ;
    LAYER Metal3 ;
      RECT -13.370 -15.650 4.490 -15.250 ;
      RECT -15.380 -14.750 -11.570 -14.350 ;
      RECT -1.950 -9.635 -1.330 -4.235 ;
      RECT 1.330 -9.635 1.950 -4.235 ;
      RECT -1.950 6.990 -1.330 18.510 ;
      RECT 1.330 6.990 1.950 18.510 ;
      RECT -15.380 25.980 -11.570 26.380 ;
      RECT -13.370 26.880 4.490 27.280 ;
    LAYER Metal4 ;
      RECT -1.950 -9.635 -1.330 -4.235 ;
      RECT 1.330 -9.635 1.950 -4.235 ;
      RECT -1.950 6.990 -1.330 18.510 ;
      RECT 1.330 6.990 1.950 18.510 ;
    LAYER Metal5 ;
      RECT -1.950 -9.635 -1.330 -4.235 ;
      RECT 1.330 -9.635 1.950 -4.235 ;
      RECT -1.950 6.990 -1.330 18.510 ;
      RECT 1.330 6.990 1.950 18.510 ;
    LAYER TopMetal1 ;
      RECT -13.705 -11.975 -3.625 -1.895 ;
      RECT 3.625 -11.975 13.705 -1.895 ;
      RECT -3.625 -10.145 -0.820 -3.725 ;
      RECT 0.820 -10.145 3.625 -3.725 ;
      RECT -13.705 1.895 -3.625 23.605 ;
      RECT 3.625 1.895 13.705 23.605 ;
      RECT -3.625 6.480 -0.820 19.020 ;
      RECT 0.820 6.480 3.625 19.020 ;
  END
END bank

END LIBRARY
