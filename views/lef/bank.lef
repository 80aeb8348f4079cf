VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bank
  CLASS BLOCK ;
  ORIGIN 18.800 45.060 ;
  FOREIGN bank 0 0 ;
  SIZE 40.810 BY 103.140 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -16.170 -14.440 -2.550 27.460 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.550 -14.440 16.170 27.460 ;
    END
  END OUTN
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 -15.240 0.150 -14.940 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.555 27.960 0.150 28.260 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -17.170 -16.140 -16.770 29.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -18.770 -45.030 21.980 -44.430 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -18.770 -44.430 -18.170 57.450 ;
      RECT 21.380 -44.430 21.980 57.450 ;
      RECT -18.170 -19.090 -13.600 -18.090 ;
      RECT -13.275 -19.090 -13.065 -18.090 ;
      RECT -12.000 -17.960 -11.540 -17.660 ;
      RECT -3.020 -17.960 -2.560 -17.660 ;
      RECT 2.560 -17.960 3.020 -17.660 ;
      RECT 4.060 -17.960 4.520 -17.660 ;
      RECT -0.980 -17.940 -0.520 -17.640 ;
      RECT 0.520 -17.940 0.980 -17.640 ;
      RECT -4.520 -17.920 -4.060 -17.620 ;
      RECT 19.700 -17.920 21.380 -17.620 ;
      RECT -13.555 -17.770 -13.295 -15.240 ;
      RECT -11.920 -17.660 -11.620 -15.740 ;
      RECT -2.940 -17.660 -2.640 -16.640 ;
      RECT 2.640 -17.660 2.940 -16.640 ;
      RECT 4.140 -17.660 4.440 -16.640 ;
      RECT -4.440 -17.620 -4.140 -16.640 ;
      RECT -0.150 -14.940 0.150 -11.910 ;
      RECT -1.930 -11.910 1.930 -11.650 ;
      RECT -1.930 -11.650 -1.730 -4.250 ;
      RECT 1.730 -11.650 1.930 -4.250 ;
      RECT -2.680 -11.350 -2.380 -3.910 ;
      RECT 2.380 -11.350 2.680 -3.910 ;
      RECT -1.500 -11.305 1.500 -11.095 ;
      RECT -1.500 -10.795 1.500 -10.585 ;
      RECT -1.500 -10.285 1.500 -10.075 ;
      RECT -1.500 -9.775 1.500 -9.565 ;
      RECT -1.500 -9.265 1.500 -9.055 ;
      RECT -1.500 -8.755 1.500 -8.545 ;
      RECT -1.500 -8.245 1.500 -8.035 ;
      RECT -1.500 -7.735 1.500 -7.525 ;
      RECT -1.500 -7.225 1.500 -7.015 ;
      RECT -1.500 -6.715 1.500 -6.505 ;
      RECT -1.500 -6.205 1.500 -5.995 ;
      RECT -1.500 -5.695 1.500 -5.485 ;
      RECT -1.500 -5.185 1.500 -4.975 ;
      RECT -1.500 -4.675 1.500 -4.465 ;
      RECT -1.500 -4.165 1.500 -3.955 ;
      RECT -2.680 6.850 -2.380 21.430 ;
      RECT 2.380 6.850 2.680 21.430 ;
      RECT -1.500 6.895 1.500 7.105 ;
      RECT -1.930 7.190 -1.730 21.730 ;
      RECT 1.730 7.190 1.930 21.730 ;
      RECT -1.500 7.405 1.500 7.615 ;
      RECT -1.500 7.915 1.500 8.125 ;
      RECT -1.500 8.425 1.500 8.635 ;
      RECT -1.500 8.935 1.500 9.145 ;
      RECT -1.500 9.445 1.500 9.655 ;
      RECT -1.500 9.955 1.500 10.165 ;
      RECT -1.500 10.465 1.500 10.675 ;
      RECT -1.500 10.975 1.500 11.185 ;
      RECT -1.500 11.485 1.500 11.695 ;
      RECT -1.500 11.995 1.500 12.205 ;
      RECT -1.500 12.505 1.500 12.715 ;
      RECT -1.500 13.015 1.500 13.225 ;
      RECT -1.500 13.525 1.500 13.735 ;
      RECT -1.500 14.035 1.500 14.245 ;
      RECT -1.500 14.545 1.500 14.755 ;
      RECT -1.500 15.055 1.500 15.265 ;
      RECT -1.500 15.565 1.500 15.775 ;
      RECT -1.500 16.075 1.500 16.285 ;
      RECT -1.500 16.585 1.500 16.795 ;
      RECT -1.500 17.095 1.500 17.305 ;
      RECT -1.500 17.605 1.500 17.815 ;
      RECT -1.500 18.115 1.500 18.325 ;
      RECT -1.500 18.625 1.500 18.835 ;
      RECT -1.500 19.135 1.500 19.345 ;
      RECT -1.500 19.645 1.500 19.855 ;
      RECT -1.500 20.155 1.500 20.365 ;
      RECT -1.500 20.665 1.500 20.875 ;
      RECT -1.500 21.175 1.500 21.385 ;
      RECT -1.930 21.730 1.930 21.990 ;
      RECT -0.150 21.990 0.150 27.960 ;
      RECT -13.555 28.260 -13.295 30.790 ;
      RECT -11.920 28.760 -11.620 30.680 ;
      RECT -4.440 29.660 -4.140 30.640 ;
      RECT -2.940 29.660 -2.640 30.680 ;
      RECT 2.640 29.660 2.940 30.680 ;
      RECT 4.140 29.660 4.440 30.680 ;
      RECT -4.520 30.640 -4.060 30.940 ;
      RECT 19.700 30.640 21.380 30.940 ;
      RECT -0.980 30.660 -0.520 30.960 ;
      RECT 0.520 30.660 0.980 30.960 ;
      RECT -12.000 30.680 -11.540 30.980 ;
      RECT -3.020 30.680 -2.560 30.980 ;
      RECT 2.560 30.680 3.020 30.980 ;
      RECT 4.060 30.680 4.520 30.980 ;
      RECT -18.170 31.110 -13.600 32.110 ;
      RECT -13.275 31.110 -13.065 32.110 ;
      RECT -18.770 57.450 21.980 58.050 ;
    LAYER Metal2 ;
      RECT -13.370 -19.090 -12.970 -16.640 ;
      RECT -0.900 -17.935 -0.600 -11.350 ;
      RECT 0.600 -17.935 0.900 -11.350 ;
      RECT -4.490 -17.040 -4.090 -16.640 ;
      RECT -2.990 -17.040 -2.590 -16.640 ;
      RECT 2.590 -17.040 2.990 -16.640 ;
      RECT 4.090 -17.040 4.490 -16.640 ;
      RECT -11.970 -16.140 -11.570 -15.740 ;
      RECT -1.950 -11.350 -0.150 -3.910 ;
      RECT 0.150 -11.350 1.950 -3.910 ;
      RECT -1.950 6.850 -0.150 21.430 ;
      RECT 0.150 6.850 1.950 21.430 ;
      RECT -0.900 21.430 -0.600 30.955 ;
      RECT 0.600 21.430 0.900 30.955 ;
      RECT -11.970 28.760 -11.570 29.160 ;
      RECT -13.370 29.660 -12.970 32.110 ;
      RECT -4.490 29.660 -4.090 30.060 ;
      RECT -2.990 29.660 -2.590 30.060 ;
      RECT 2.590 29.660 2.990 30.060 ;
      RECT 4.090 29.660 4.490 30.060 ;
    LAYER Metal3 ;
      RECT -13.370 -17.040 4.490 -16.640 ;
      RECT -16.770 -16.140 -11.570 -15.740 ;
      RECT -1.950 -10.840 -1.330 -4.420 ;
      RECT 1.330 -10.840 1.950 -4.420 ;
      RECT -1.950 7.360 -1.330 20.920 ;
      RECT 1.330 7.360 1.950 20.920 ;
      RECT -16.770 28.760 -11.570 29.160 ;
      RECT -13.370 29.660 4.490 30.060 ;
    LAYER Metal4 ;
      RECT -1.950 -10.840 -1.330 -4.420 ;
      RECT 1.330 -10.840 1.950 -4.420 ;
      RECT -1.950 7.360 -1.330 20.920 ;
      RECT 1.330 7.360 1.950 20.920 ;
    LAYER Metal5 ;
      RECT -1.950 -10.840 -1.330 -4.420 ;
      RECT 1.330 -10.840 1.950 -4.420 ;
      RECT -1.950 7.360 -1.330 20.920 ;
      RECT 1.330 7.360 1.950 20.920 ;
    LAYER TopMetal1 ;
      RECT -15.030 -13.300 -3.690 -1.960 ;
      RECT 3.690 -13.300 15.030 -1.960 ;
      RECT -3.690 -11.350 -0.820 -3.910 ;
      RECT 0.820 -11.350 3.690 -3.910 ;
      RECT -15.030 1.960 -3.690 26.320 ;
      RECT 3.690 1.960 15.030 26.320 ;
      RECT -3.690 6.850 -0.820 21.430 ;
      RECT 0.820 6.850 3.690 21.430 ;
  END
END bank

END LIBRARY
