VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vco
  CLASS BLOCK ;
  ORIGIN 151.630 446.230 ;
  FOREIGN vco 0 0 ;
  SIZE 303.260 BY 597.860 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -1.545 -446.230 4.455 -445.230 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 51.405 -446.230 52.405 -445.230 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.805 -446.230 50.805 -445.230 ;
    END
  END EN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -111.500 -446.230 -110.500 -445.230 ;
    END
  END VTUNE
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -114.500 -446.230 -113.500 -445.230 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -117.500 -446.230 -116.500 -445.230 ;
    END
  END B1
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -79.000 -163.630 -71.000 -155.630 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 71.000 -163.630 79.000 -155.630 ;
    END
  END OUTN
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -52.435 -446.230 -51.435 -445.230 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 107.500 -446.230 108.500 -445.230 ;
    END
  END VBIAS
  PIN VGATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 113.500 -446.230 114.500 -445.230 ;
    END
  END VGATE
  OBS
    LAYER Metal1 ;
      RECT -55.035 -440.200 55.035 -439.600 ;
      RECT -55.035 -439.600 -54.435 -397.420 ;
      RECT 54.435 -439.600 55.035 -396.820 ;
      RECT -50.635 -437.360 45.605 -436.760 ;
      RECT -50.590 -436.260 -50.380 -426.260 ;
      RECT -49.710 -436.260 -49.500 -425.960 ;
      RECT -48.830 -436.260 -48.620 -426.260 ;
      RECT -47.950 -436.260 -47.740 -425.960 ;
      RECT -47.070 -436.260 -46.860 -426.260 ;
      RECT -46.190 -436.260 -45.980 -425.960 ;
      RECT -45.310 -436.260 -45.100 -426.260 ;
      RECT -44.430 -436.260 -44.220 -425.960 ;
      RECT -43.550 -436.260 -43.340 -426.260 ;
      RECT -42.650 -436.260 -42.440 -426.260 ;
      RECT -41.770 -436.260 -41.560 -426.260 ;
      RECT -40.890 -436.260 -40.680 -426.260 ;
      RECT -40.010 -436.260 -39.800 -426.260 ;
      RECT -39.130 -436.260 -38.920 -426.260 ;
      RECT -38.250 -436.260 -38.040 -426.260 ;
      RECT -37.370 -436.260 -37.160 -426.260 ;
      RECT -36.490 -436.260 -36.280 -426.260 ;
      RECT -35.610 -436.260 -35.400 -426.260 ;
      RECT -34.730 -436.260 -34.520 -426.260 ;
      RECT -33.850 -436.260 -33.640 -426.260 ;
      RECT -32.970 -436.260 -32.760 -426.260 ;
      RECT -32.090 -436.260 -31.880 -426.260 ;
      RECT -31.210 -436.260 -31.000 -426.260 ;
      RECT -30.330 -436.260 -30.120 -426.260 ;
      RECT -29.450 -436.260 -29.240 -426.260 ;
      RECT -28.570 -436.260 -28.360 -426.260 ;
      RECT -27.690 -436.260 -27.480 -426.260 ;
      RECT -26.810 -436.260 -26.600 -426.260 ;
      RECT -25.930 -436.260 -25.720 -426.260 ;
      RECT -25.050 -436.260 -24.840 -426.260 ;
      RECT -24.170 -436.260 -23.960 -426.260 ;
      RECT -23.290 -436.260 -23.080 -426.260 ;
      RECT -22.410 -436.260 -22.200 -426.260 ;
      RECT -21.530 -436.260 -21.320 -426.260 ;
      RECT -20.650 -436.260 -20.440 -426.260 ;
      RECT -19.770 -436.260 -19.560 -426.260 ;
      RECT -18.890 -436.260 -18.680 -426.260 ;
      RECT -18.010 -436.260 -17.800 -426.260 ;
      RECT -17.130 -436.260 -16.920 -426.260 ;
      RECT -16.250 -436.260 -16.040 -426.260 ;
      RECT -15.370 -436.260 -15.160 -426.260 ;
      RECT -14.490 -436.260 -14.280 -426.260 ;
      RECT -13.610 -436.260 -13.400 -426.260 ;
      RECT -12.730 -436.260 -12.520 -426.260 ;
      RECT -11.850 -436.260 -11.640 -426.260 ;
      RECT -10.970 -436.260 -10.760 -426.260 ;
      RECT -10.090 -436.260 -9.880 -426.260 ;
      RECT -9.210 -436.260 -9.000 -426.260 ;
      RECT -8.330 -436.260 -8.120 -426.260 ;
      RECT -7.450 -436.260 -7.240 -426.260 ;
      RECT -6.570 -436.260 -6.360 -426.260 ;
      RECT -5.690 -436.260 -5.480 -426.260 ;
      RECT -4.810 -436.260 -4.600 -426.260 ;
      RECT -3.930 -436.260 -3.720 -426.260 ;
      RECT -3.050 -436.260 -2.840 -426.260 ;
      RECT -2.170 -436.260 -1.960 -426.260 ;
      RECT -1.290 -436.260 -1.080 -426.260 ;
      RECT -0.410 -436.260 -0.200 -426.260 ;
      RECT 0.470 -436.260 0.680 -426.260 ;
      RECT 1.350 -436.260 1.560 -426.260 ;
      RECT 2.230 -436.260 2.440 -426.260 ;
      RECT 3.110 -436.260 3.320 -426.260 ;
      RECT 3.990 -436.260 4.200 -426.260 ;
      RECT 4.870 -436.260 5.080 -426.260 ;
      RECT 5.750 -436.260 5.960 -426.260 ;
      RECT 6.630 -436.260 6.840 -426.260 ;
      RECT 7.510 -436.260 7.720 -426.260 ;
      RECT 8.390 -436.260 8.600 -426.260 ;
      RECT 9.270 -436.260 9.480 -426.260 ;
      RECT 10.150 -436.260 10.360 -426.260 ;
      RECT 11.030 -436.260 11.240 -426.260 ;
      RECT 11.910 -436.260 12.120 -426.260 ;
      RECT 12.790 -436.260 13.000 -426.260 ;
      RECT 13.670 -436.260 13.880 -426.260 ;
      RECT 14.550 -436.260 14.760 -426.260 ;
      RECT 15.430 -436.260 15.640 -426.260 ;
      RECT 16.310 -436.260 16.520 -426.260 ;
      RECT 17.190 -436.260 17.400 -426.260 ;
      RECT 18.070 -436.260 18.280 -426.260 ;
      RECT 18.950 -436.260 19.160 -426.260 ;
      RECT 19.830 -436.260 20.040 -426.260 ;
      RECT 20.710 -436.260 20.920 -426.260 ;
      RECT 21.590 -436.260 21.800 -426.260 ;
      RECT 22.470 -436.260 22.680 -426.260 ;
      RECT 23.350 -436.260 23.560 -426.260 ;
      RECT 24.230 -436.260 24.440 -426.260 ;
      RECT 25.110 -436.260 25.320 -426.260 ;
      RECT 25.990 -436.260 26.200 -426.260 ;
      RECT 26.870 -436.260 27.080 -426.260 ;
      RECT 27.750 -436.260 27.960 -426.260 ;
      RECT 28.630 -436.260 28.840 -426.260 ;
      RECT 29.510 -436.260 29.720 -426.260 ;
      RECT 30.390 -436.260 30.600 -426.260 ;
      RECT 31.270 -436.260 31.480 -426.260 ;
      RECT 32.150 -436.260 32.360 -426.260 ;
      RECT 33.030 -436.260 33.240 -426.260 ;
      RECT 33.910 -436.260 34.120 -426.260 ;
      RECT 34.790 -436.260 35.000 -426.260 ;
      RECT 35.670 -436.260 35.880 -426.260 ;
      RECT 36.550 -436.260 36.760 -426.260 ;
      RECT 37.430 -436.260 37.640 -426.260 ;
      RECT 38.310 -436.260 38.520 -426.260 ;
      RECT 39.190 -436.260 39.400 -426.260 ;
      RECT 40.070 -436.260 40.280 -426.260 ;
      RECT 40.950 -436.260 41.160 -426.260 ;
      RECT 41.830 -436.260 42.040 -426.260 ;
      RECT 42.710 -436.260 42.920 -426.260 ;
      RECT 43.590 -436.260 43.800 -426.260 ;
      RECT 44.470 -436.260 44.680 -426.260 ;
      RECT 45.350 -436.260 45.560 -426.260 ;
      RECT 46.205 -436.260 49.205 -415.360 ;
      RECT -52.435 -426.310 -51.435 -425.960 ;
      RECT -52.435 -425.960 -51.435 -425.310 ;
      RECT -51.435 -425.960 45.265 -425.660 ;
      RECT -42.650 -425.360 -42.440 -415.360 ;
      RECT -41.770 -425.360 -41.560 -415.360 ;
      RECT -40.890 -425.360 -40.680 -415.360 ;
      RECT -40.010 -425.360 -39.800 -415.360 ;
      RECT -39.130 -425.360 -38.920 -415.360 ;
      RECT -38.250 -425.360 -38.040 -415.360 ;
      RECT -37.370 -425.360 -37.160 -415.360 ;
      RECT -36.490 -425.360 -36.280 -415.360 ;
      RECT -35.610 -425.360 -35.400 -415.360 ;
      RECT -34.730 -425.360 -34.520 -415.360 ;
      RECT -33.850 -425.360 -33.640 -415.360 ;
      RECT -32.970 -425.360 -32.760 -415.360 ;
      RECT -32.090 -425.360 -31.880 -415.360 ;
      RECT -31.210 -425.360 -31.000 -415.360 ;
      RECT -30.330 -425.360 -30.120 -415.360 ;
      RECT -29.450 -425.360 -29.240 -415.360 ;
      RECT -28.570 -425.360 -28.360 -415.360 ;
      RECT -27.690 -425.360 -27.480 -415.360 ;
      RECT -26.810 -425.360 -26.600 -415.360 ;
      RECT -25.930 -425.360 -25.720 -415.360 ;
      RECT -25.050 -425.360 -24.840 -415.360 ;
      RECT -24.170 -425.360 -23.960 -415.360 ;
      RECT -23.290 -425.360 -23.080 -415.360 ;
      RECT -22.410 -425.360 -22.200 -415.360 ;
      RECT -21.530 -425.360 -21.320 -415.360 ;
      RECT -20.650 -425.360 -20.440 -415.360 ;
      RECT -19.770 -425.360 -19.560 -415.360 ;
      RECT -18.890 -425.360 -18.680 -415.360 ;
      RECT -18.010 -425.360 -17.800 -415.360 ;
      RECT -17.130 -425.360 -16.920 -415.360 ;
      RECT -16.250 -425.360 -16.040 -415.360 ;
      RECT -15.370 -425.360 -15.160 -415.360 ;
      RECT -14.490 -425.360 -14.280 -415.360 ;
      RECT -13.610 -425.360 -13.400 -415.360 ;
      RECT -12.730 -425.360 -12.520 -415.360 ;
      RECT -11.850 -425.360 -11.640 -415.360 ;
      RECT -10.970 -425.360 -10.760 -415.360 ;
      RECT -10.090 -425.360 -9.880 -415.360 ;
      RECT -9.210 -425.360 -9.000 -415.360 ;
      RECT -8.330 -425.360 -8.120 -415.360 ;
      RECT -7.450 -425.360 -7.240 -415.360 ;
      RECT -6.570 -425.360 -6.360 -415.360 ;
      RECT -5.690 -425.360 -5.480 -415.360 ;
      RECT -4.810 -425.360 -4.600 -415.360 ;
      RECT -3.930 -425.360 -3.720 -415.360 ;
      RECT -3.050 -425.360 -2.840 -415.360 ;
      RECT -2.170 -425.360 -1.960 -415.360 ;
      RECT -1.290 -425.360 -1.080 -415.360 ;
      RECT -0.410 -425.360 -0.200 -415.360 ;
      RECT 0.470 -425.360 0.680 -415.360 ;
      RECT 1.350 -425.360 1.560 -415.360 ;
      RECT 2.230 -425.360 2.440 -415.360 ;
      RECT 3.110 -425.360 3.320 -415.360 ;
      RECT 3.990 -425.360 4.200 -415.360 ;
      RECT 4.870 -425.360 5.080 -415.360 ;
      RECT 5.750 -425.360 5.960 -415.360 ;
      RECT 6.630 -425.360 6.840 -415.360 ;
      RECT 7.510 -425.360 7.720 -415.360 ;
      RECT 8.390 -425.360 8.600 -415.360 ;
      RECT 9.270 -425.360 9.480 -415.360 ;
      RECT 10.150 -425.360 10.360 -415.360 ;
      RECT 11.030 -425.360 11.240 -415.360 ;
      RECT 11.910 -425.360 12.120 -415.360 ;
      RECT 12.790 -425.360 13.000 -415.360 ;
      RECT 13.670 -425.360 13.880 -415.360 ;
      RECT 14.550 -425.360 14.760 -415.360 ;
      RECT 15.430 -425.360 15.640 -415.360 ;
      RECT 16.310 -425.360 16.520 -415.360 ;
      RECT 17.190 -425.360 17.400 -415.360 ;
      RECT 18.070 -425.360 18.280 -415.360 ;
      RECT 18.950 -425.360 19.160 -415.360 ;
      RECT 19.830 -425.360 20.040 -415.360 ;
      RECT 20.710 -425.360 20.920 -415.360 ;
      RECT 21.590 -425.360 21.800 -415.360 ;
      RECT 22.470 -425.360 22.680 -415.360 ;
      RECT 23.350 -425.360 23.560 -415.360 ;
      RECT 24.230 -425.360 24.440 -415.360 ;
      RECT 25.110 -425.360 25.320 -415.360 ;
      RECT 25.990 -425.360 26.200 -415.360 ;
      RECT 26.870 -425.360 27.080 -415.360 ;
      RECT 27.750 -425.360 27.960 -415.360 ;
      RECT 28.630 -425.360 28.840 -415.360 ;
      RECT 29.510 -425.360 29.720 -415.360 ;
      RECT 30.390 -425.360 30.600 -415.360 ;
      RECT 31.270 -425.360 31.480 -415.360 ;
      RECT 32.150 -425.360 32.360 -415.360 ;
      RECT 33.030 -425.360 33.240 -415.360 ;
      RECT 33.910 -425.360 34.120 -415.360 ;
      RECT 34.790 -425.360 35.000 -415.360 ;
      RECT 35.670 -425.360 35.880 -415.360 ;
      RECT 36.550 -425.360 36.760 -415.360 ;
      RECT 37.430 -425.360 37.640 -415.360 ;
      RECT 38.310 -425.360 38.520 -415.360 ;
      RECT 39.190 -425.360 39.400 -415.360 ;
      RECT 40.070 -425.360 40.280 -415.360 ;
      RECT 40.950 -425.360 41.160 -415.360 ;
      RECT 41.830 -425.360 42.040 -415.360 ;
      RECT 42.710 -425.360 42.920 -415.360 ;
      RECT 43.590 -425.360 43.800 -415.360 ;
      RECT 44.470 -425.360 44.680 -415.360 ;
      RECT 45.350 -425.360 45.560 -415.360 ;
      RECT -50.135 -419.660 -47.135 -414.860 ;
      RECT -50.635 -414.860 45.605 -414.260 ;
      RECT 0.410 -414.260 0.620 -409.760 ;
      RECT 3.410 -414.260 3.620 -409.760 ;
      RECT -42.650 -413.760 -42.440 -403.760 ;
      RECT -42.140 -413.760 -41.930 -403.760 ;
      RECT -41.630 -413.760 -41.420 -403.760 ;
      RECT -41.120 -413.760 -40.910 -403.760 ;
      RECT -40.610 -413.760 -40.400 -403.760 ;
      RECT -40.100 -413.760 -39.890 -403.760 ;
      RECT -39.590 -413.760 -39.380 -403.760 ;
      RECT -39.080 -413.760 -38.870 -403.760 ;
      RECT -38.570 -413.760 -38.360 -403.760 ;
      RECT -38.060 -413.760 -37.850 -403.760 ;
      RECT -37.550 -413.760 -37.340 -403.760 ;
      RECT -37.040 -413.760 -36.830 -403.760 ;
      RECT -36.530 -413.760 -36.320 -403.760 ;
      RECT -36.020 -413.760 -35.810 -403.760 ;
      RECT -35.510 -413.760 -35.300 -403.760 ;
      RECT -35.000 -413.760 -34.790 -403.760 ;
      RECT -34.490 -413.760 -34.280 -403.760 ;
      RECT -33.980 -413.760 -33.770 -403.760 ;
      RECT -33.470 -413.760 -33.260 -403.760 ;
      RECT -32.960 -413.760 -32.750 -403.760 ;
      RECT -32.450 -413.760 -32.240 -403.760 ;
      RECT -31.940 -413.760 -31.730 -403.760 ;
      RECT -31.430 -413.760 -31.220 -403.760 ;
      RECT -30.920 -413.760 -30.710 -403.760 ;
      RECT -30.410 -413.760 -30.200 -403.760 ;
      RECT -29.900 -413.760 -29.690 -403.760 ;
      RECT -29.390 -413.760 -29.180 -403.760 ;
      RECT -28.880 -413.760 -28.670 -403.760 ;
      RECT -28.370 -413.760 -28.160 -403.760 ;
      RECT -27.860 -413.760 -27.650 -403.760 ;
      RECT -27.350 -413.760 -27.140 -403.760 ;
      RECT -26.840 -413.760 -26.630 -403.760 ;
      RECT -26.330 -413.760 -26.120 -403.760 ;
      RECT -25.820 -413.760 -25.610 -403.760 ;
      RECT -25.310 -413.760 -25.100 -403.760 ;
      RECT -24.800 -413.760 -24.590 -403.760 ;
      RECT -24.290 -413.760 -24.080 -403.760 ;
      RECT -23.780 -413.760 -23.570 -403.760 ;
      RECT -23.270 -413.760 -23.060 -403.760 ;
      RECT -22.760 -413.760 -22.550 -403.760 ;
      RECT -22.250 -413.760 -22.040 -403.760 ;
      RECT -21.740 -413.760 -21.530 -403.760 ;
      RECT -21.230 -413.760 -21.020 -403.760 ;
      RECT -20.720 -413.760 -20.510 -403.760 ;
      RECT -20.210 -413.760 -20.000 -403.760 ;
      RECT -19.700 -413.760 -19.490 -403.760 ;
      RECT -19.190 -413.760 -18.980 -403.760 ;
      RECT -18.680 -413.760 -18.470 -403.760 ;
      RECT -18.170 -413.760 -17.960 -403.760 ;
      RECT -17.660 -413.760 -17.450 -403.760 ;
      RECT -17.150 -413.760 -16.940 -403.760 ;
      RECT -16.640 -413.760 -16.430 -403.760 ;
      RECT -16.130 -413.760 -15.920 -403.760 ;
      RECT -15.620 -413.760 -15.410 -403.760 ;
      RECT -15.110 -413.760 -14.900 -403.760 ;
      RECT -14.600 -413.760 -14.390 -403.760 ;
      RECT -14.090 -413.760 -13.880 -403.760 ;
      RECT -13.580 -413.760 -13.370 -403.760 ;
      RECT -13.070 -413.760 -12.860 -403.760 ;
      RECT -12.560 -413.760 -12.350 -403.760 ;
      RECT -12.050 -413.760 -11.840 -403.760 ;
      RECT -11.540 -413.760 -11.330 -403.760 ;
      RECT -11.030 -413.760 -10.820 -403.760 ;
      RECT -10.520 -413.760 -10.310 -403.760 ;
      RECT -10.010 -413.760 -9.800 -403.760 ;
      RECT -9.500 -413.760 -9.290 -403.760 ;
      RECT -8.990 -413.760 -8.780 -403.760 ;
      RECT -8.480 -413.760 -8.270 -403.760 ;
      RECT -7.970 -413.760 -7.760 -403.760 ;
      RECT -7.460 -413.760 -7.250 -403.760 ;
      RECT -6.950 -413.760 -6.740 -403.760 ;
      RECT -6.440 -413.760 -6.230 -403.760 ;
      RECT -5.930 -413.760 -5.720 -403.760 ;
      RECT -5.420 -413.760 -5.210 -403.760 ;
      RECT -4.910 -413.760 -4.700 -403.760 ;
      RECT -4.400 -413.760 -4.190 -403.760 ;
      RECT -3.890 -413.760 -3.680 -403.760 ;
      RECT -3.380 -413.760 -3.170 -403.760 ;
      RECT -2.870 -413.760 -2.660 -403.760 ;
      RECT -2.360 -413.760 -2.150 -403.760 ;
      RECT -1.850 -413.760 -1.640 -403.760 ;
      RECT 3.920 -413.760 4.130 -409.760 ;
      RECT 0.920 -411.760 1.130 -409.760 ;
      RECT 0.640 -409.440 0.900 -408.380 ;
      RECT 3.640 -409.440 3.900 -408.380 ;
      RECT 0.900 -409.060 2.015 -408.760 ;
      RECT 3.900 -409.060 50.805 -408.760 ;
      RECT 0.410 -408.060 0.620 -405.360 ;
      RECT 0.920 -408.060 1.130 -407.060 ;
      RECT 3.410 -408.060 3.620 -405.360 ;
      RECT 3.920 -408.060 4.130 -406.060 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 0.065 -405.360 20.435 -404.760 ;
      RECT 21.435 -405.360 52.405 -404.760 ;
      RECT -42.355 -403.460 4.130 -403.160 ;
      RECT 3.875 -402.140 4.175 -401.680 ;
      RECT 3.895 -400.100 4.195 -399.640 ;
      RECT -55.035 -397.420 54.435 -396.820 ;
      RECT -100.600 -393.390 100.600 -392.790 ;
      RECT -100.600 -392.790 -100.000 -359.785 ;
      RECT 100.000 -392.790 100.600 -155.260 ;
      RECT -17.100 -388.760 15.500 -388.160 ;
      RECT 15.500 -388.760 16.100 -359.785 ;
      RECT -17.100 -388.160 -16.500 -291.410 ;
      RECT -16.500 -362.880 -13.600 -361.880 ;
      RECT -13.275 -362.880 -13.065 -361.880 ;
      RECT -12.000 -361.750 -11.540 -361.450 ;
      RECT -3.020 -361.750 -2.560 -361.450 ;
      RECT 2.560 -361.750 3.020 -361.450 ;
      RECT 4.060 -361.750 4.520 -361.450 ;
      RECT -0.980 -361.730 -0.520 -361.430 ;
      RECT 0.520 -361.730 0.980 -361.430 ;
      RECT -4.520 -361.710 -4.060 -361.410 ;
      RECT 11.540 -361.710 15.500 -361.410 ;
      RECT -13.555 -361.560 -13.295 -358.730 ;
      RECT -11.920 -361.450 -11.620 -359.530 ;
      RECT -2.940 -361.450 -2.640 -360.430 ;
      RECT 2.640 -361.450 2.940 -360.430 ;
      RECT 4.140 -361.450 4.440 -360.430 ;
      RECT -4.440 -361.410 -4.140 -360.430 ;
      RECT -100.600 -359.785 -17.100 -357.785 ;
      RECT 15.500 -359.785 100.000 -357.785 ;
      RECT -13.295 -359.030 -0.150 -358.730 ;
      RECT -0.150 -359.030 0.150 -355.770 ;
      RECT -100.600 -357.785 -100.000 -221.415 ;
      RECT 15.500 -357.785 16.100 -291.410 ;
      RECT -1.930 -355.770 1.730 -355.510 ;
      RECT 1.730 -355.770 1.930 -349.640 ;
      RECT -1.930 -355.510 -1.730 -349.640 ;
      RECT -2.680 -355.210 -2.380 -349.300 ;
      RECT 2.380 -355.210 2.680 -349.300 ;
      RECT -1.500 -355.165 1.500 -354.955 ;
      RECT -1.500 -354.655 1.500 -354.445 ;
      RECT -1.500 -354.145 1.500 -353.935 ;
      RECT -1.500 -353.635 1.500 -353.425 ;
      RECT -1.500 -353.125 1.500 -352.915 ;
      RECT -1.500 -352.615 1.500 -352.405 ;
      RECT -1.500 -352.105 1.500 -351.895 ;
      RECT -1.500 -351.595 1.500 -351.385 ;
      RECT -1.500 -351.085 1.500 -350.875 ;
      RECT -1.500 -350.575 1.500 -350.365 ;
      RECT -1.500 -350.065 1.500 -349.855 ;
      RECT -1.500 -349.555 1.500 -349.345 ;
      RECT -2.680 -338.750 -2.380 -327.230 ;
      RECT 2.380 -338.750 2.680 -327.230 ;
      RECT -1.500 -338.705 1.500 -338.495 ;
      RECT -1.930 -338.410 -1.730 -326.930 ;
      RECT 1.730 -338.410 1.930 -326.670 ;
      RECT -1.500 -338.195 1.500 -337.985 ;
      RECT -1.500 -337.685 1.500 -337.475 ;
      RECT -1.500 -337.175 1.500 -336.965 ;
      RECT -1.500 -336.665 1.500 -336.455 ;
      RECT -1.500 -336.155 1.500 -335.945 ;
      RECT -1.500 -335.645 1.500 -335.435 ;
      RECT -1.500 -335.135 1.500 -334.925 ;
      RECT -1.500 -334.625 1.500 -334.415 ;
      RECT -1.500 -334.115 1.500 -333.905 ;
      RECT -1.500 -333.605 1.500 -333.395 ;
      RECT -1.500 -333.095 1.500 -332.885 ;
      RECT -1.500 -332.585 1.500 -332.375 ;
      RECT -1.500 -332.075 1.500 -331.865 ;
      RECT -1.500 -331.565 1.500 -331.355 ;
      RECT -1.500 -331.055 1.500 -330.845 ;
      RECT -1.500 -330.545 1.500 -330.335 ;
      RECT -1.500 -330.035 1.500 -329.825 ;
      RECT -1.500 -329.525 1.500 -329.315 ;
      RECT -1.500 -329.015 1.500 -328.805 ;
      RECT -1.500 -328.505 1.500 -328.295 ;
      RECT -1.500 -327.995 1.500 -327.785 ;
      RECT -1.500 -327.485 1.500 -327.275 ;
      RECT -1.930 -326.930 1.730 -326.670 ;
      RECT -0.150 -326.670 0.150 -320.540 ;
      RECT -13.555 -320.840 -13.295 -318.010 ;
      RECT -13.295 -320.840 -0.150 -320.540 ;
      RECT -11.920 -320.040 -11.620 -318.120 ;
      RECT -4.440 -319.140 -4.140 -318.160 ;
      RECT -2.940 -319.140 -2.640 -318.120 ;
      RECT 2.640 -319.140 2.940 -318.120 ;
      RECT 4.140 -319.140 4.440 -318.120 ;
      RECT -4.520 -318.160 -4.060 -317.860 ;
      RECT 11.540 -318.160 15.500 -317.860 ;
      RECT -0.980 -318.140 -0.520 -317.840 ;
      RECT 0.520 -318.140 0.980 -317.840 ;
      RECT -12.000 -318.120 -11.540 -317.820 ;
      RECT -3.020 -318.120 -2.560 -317.820 ;
      RECT 2.560 -318.120 3.020 -317.820 ;
      RECT 4.060 -318.120 4.520 -317.820 ;
      RECT -16.500 -317.690 -13.600 -316.690 ;
      RECT -13.275 -317.690 -13.065 -316.690 ;
      RECT -17.100 -291.410 16.100 -290.810 ;
      RECT -62.430 -284.200 -61.770 -283.600 ;
      RECT 61.770 -284.200 62.430 -283.600 ;
      RECT -62.330 -283.600 -61.870 -282.300 ;
      RECT 61.870 -283.600 62.330 -282.300 ;
      RECT -62.330 -274.340 -57.510 -274.040 ;
      RECT 57.510 -274.340 62.330 -274.040 ;
      RECT -59.150 -274.040 -57.510 -272.360 ;
      RECT 57.510 -274.040 59.150 -272.360 ;
      RECT -22.660 -257.230 22.660 -256.630 ;
      RECT -22.660 -256.630 -22.060 -247.890 ;
      RECT 22.060 -256.630 22.660 -247.290 ;
      RECT -19.255 -255.630 19.255 -255.030 ;
      RECT -21.015 -254.810 -20.805 -249.440 ;
      RECT -20.505 -254.810 -20.295 -249.710 ;
      RECT -19.995 -254.810 -19.785 -249.710 ;
      RECT -19.485 -254.810 -19.275 -249.710 ;
      RECT -18.975 -254.810 -18.765 -249.710 ;
      RECT -18.465 -254.810 -18.255 -249.710 ;
      RECT -17.955 -254.810 -17.745 -249.710 ;
      RECT -17.445 -254.810 -17.235 -249.710 ;
      RECT -16.935 -254.810 -16.725 -249.710 ;
      RECT -16.425 -254.810 -16.215 -249.710 ;
      RECT -15.915 -254.810 -15.705 -249.710 ;
      RECT -15.405 -254.810 -15.195 -249.710 ;
      RECT -14.895 -254.810 -14.685 -249.710 ;
      RECT -14.385 -254.810 -14.175 -249.710 ;
      RECT -13.875 -254.810 -13.665 -249.710 ;
      RECT -13.365 -254.810 -13.155 -249.710 ;
      RECT -12.855 -254.810 -12.645 -249.710 ;
      RECT -12.345 -254.810 -12.135 -249.710 ;
      RECT -11.835 -254.810 -11.625 -249.710 ;
      RECT -11.325 -254.810 -11.115 -249.710 ;
      RECT -10.815 -254.810 -10.605 -249.710 ;
      RECT -10.305 -254.810 -10.095 -249.710 ;
      RECT -9.795 -254.810 -9.585 -249.710 ;
      RECT -9.285 -254.810 -9.075 -249.710 ;
      RECT -8.775 -254.810 -8.565 -249.710 ;
      RECT -8.265 -254.810 -8.055 -249.710 ;
      RECT -7.755 -254.810 -7.545 -249.710 ;
      RECT -7.245 -254.810 -7.035 -249.710 ;
      RECT -6.735 -254.810 -6.525 -249.710 ;
      RECT -6.225 -254.810 -6.015 -249.710 ;
      RECT -5.715 -254.810 -5.505 -249.710 ;
      RECT -5.205 -254.810 -4.995 -249.710 ;
      RECT -4.695 -254.810 -4.485 -249.710 ;
      RECT -4.185 -254.810 -3.975 -249.710 ;
      RECT -3.675 -254.810 -3.465 -249.710 ;
      RECT -3.165 -254.810 -2.955 -249.710 ;
      RECT -2.655 -254.810 -2.445 -249.710 ;
      RECT -2.145 -254.810 -1.935 -249.710 ;
      RECT -1.635 -254.810 -1.425 -249.710 ;
      RECT -1.125 -254.810 -0.915 -249.710 ;
      RECT -0.615 -254.810 -0.405 -249.710 ;
      RECT -0.105 -254.810 0.105 -249.710 ;
      RECT 0.405 -254.810 0.615 -249.710 ;
      RECT 0.915 -254.810 1.125 -249.710 ;
      RECT 1.425 -254.810 1.635 -249.710 ;
      RECT 1.935 -254.810 2.145 -249.710 ;
      RECT 2.445 -254.810 2.655 -249.710 ;
      RECT 2.955 -254.810 3.165 -249.710 ;
      RECT 3.465 -254.810 3.675 -249.710 ;
      RECT 3.975 -254.810 4.185 -249.710 ;
      RECT 4.485 -254.810 4.695 -249.710 ;
      RECT 4.995 -254.810 5.205 -249.710 ;
      RECT 5.505 -254.810 5.715 -249.710 ;
      RECT 6.015 -254.810 6.225 -249.710 ;
      RECT 6.525 -254.810 6.735 -249.710 ;
      RECT 7.035 -254.810 7.245 -249.710 ;
      RECT 7.545 -254.810 7.755 -249.710 ;
      RECT 8.055 -254.810 8.265 -249.710 ;
      RECT 8.565 -254.810 8.775 -249.710 ;
      RECT 9.075 -254.810 9.285 -249.710 ;
      RECT 9.585 -254.810 9.795 -249.710 ;
      RECT 10.095 -254.810 10.305 -249.710 ;
      RECT 10.605 -254.810 10.815 -249.710 ;
      RECT 11.115 -254.810 11.325 -249.710 ;
      RECT 11.625 -254.810 11.835 -249.710 ;
      RECT 12.135 -254.810 12.345 -249.710 ;
      RECT 12.645 -254.810 12.855 -249.710 ;
      RECT 13.155 -254.810 13.365 -249.710 ;
      RECT 13.665 -254.810 13.875 -249.710 ;
      RECT 14.175 -254.810 14.385 -249.710 ;
      RECT 14.685 -254.810 14.895 -249.710 ;
      RECT 15.195 -254.810 15.405 -249.710 ;
      RECT 15.705 -254.810 15.915 -249.710 ;
      RECT 16.215 -254.810 16.425 -249.710 ;
      RECT 16.725 -254.810 16.935 -249.710 ;
      RECT 17.235 -254.810 17.445 -249.710 ;
      RECT 17.745 -254.810 17.955 -249.710 ;
      RECT 18.255 -254.810 18.465 -249.710 ;
      RECT 18.765 -254.810 18.975 -249.710 ;
      RECT 19.275 -254.810 19.485 -249.710 ;
      RECT 19.785 -254.810 19.995 -249.710 ;
      RECT 20.295 -254.810 20.505 -249.710 ;
      RECT 20.805 -254.810 21.015 -249.440 ;
      RECT -20.275 -249.490 20.275 -248.890 ;
      RECT -21.015 -249.440 -20.525 -249.280 ;
      RECT 20.525 -249.440 21.015 -249.280 ;
      RECT -22.660 -247.890 22.060 -247.290 ;
      RECT -8.380 -225.630 7.780 -225.030 ;
      RECT 7.780 -225.630 8.380 -221.415 ;
      RECT -8.380 -225.030 -7.780 -216.290 ;
      RECT -4.975 -224.030 4.975 -223.430 ;
      RECT -6.735 -223.210 -6.525 -217.840 ;
      RECT -6.225 -223.210 -6.015 -218.110 ;
      RECT -5.715 -223.210 -5.505 -218.110 ;
      RECT -5.205 -223.210 -4.995 -218.110 ;
      RECT -4.695 -223.210 -4.485 -218.110 ;
      RECT -4.185 -223.210 -3.975 -218.110 ;
      RECT -3.675 -223.210 -3.465 -218.110 ;
      RECT -3.165 -223.210 -2.955 -218.110 ;
      RECT -2.655 -223.210 -2.445 -218.110 ;
      RECT -2.145 -223.210 -1.935 -218.110 ;
      RECT -1.635 -223.210 -1.425 -218.110 ;
      RECT -1.125 -223.210 -0.915 -218.110 ;
      RECT -0.615 -223.210 -0.405 -218.110 ;
      RECT -0.105 -223.210 0.105 -218.110 ;
      RECT 0.405 -223.210 0.615 -218.110 ;
      RECT 0.915 -223.210 1.125 -218.110 ;
      RECT 1.425 -223.210 1.635 -218.110 ;
      RECT 1.935 -223.210 2.145 -218.110 ;
      RECT 2.445 -223.210 2.655 -218.110 ;
      RECT 2.955 -223.210 3.165 -218.110 ;
      RECT 3.465 -223.210 3.675 -218.110 ;
      RECT 3.975 -223.210 4.185 -218.110 ;
      RECT 4.485 -223.210 4.695 -218.110 ;
      RECT 4.995 -223.210 5.205 -218.110 ;
      RECT 5.505 -223.210 5.715 -218.110 ;
      RECT 6.015 -223.210 6.225 -218.110 ;
      RECT 6.525 -223.210 6.735 -217.840 ;
      RECT -100.600 -221.415 -8.380 -219.905 ;
      RECT 7.780 -221.415 100.000 -219.905 ;
      RECT -100.600 -219.905 -100.000 -155.260 ;
      RECT 7.780 -219.905 8.380 -215.690 ;
      RECT -5.995 -217.890 5.995 -217.290 ;
      RECT -6.735 -217.840 -6.245 -217.680 ;
      RECT 6.245 -217.840 6.735 -217.680 ;
      RECT -8.380 -216.290 7.780 -215.690 ;
      RECT -29.520 -200.830 29.520 -200.230 ;
      RECT -29.520 -200.230 -28.920 -163.890 ;
      RECT 28.920 -200.230 29.520 -163.290 ;
      RECT -23.105 -199.050 -22.895 -195.050 ;
      RECT -22.225 -199.050 -22.015 -195.050 ;
      RECT -21.345 -199.050 -21.135 -195.050 ;
      RECT -20.465 -199.050 -20.255 -195.050 ;
      RECT -19.585 -199.050 -19.375 -195.050 ;
      RECT -18.705 -199.050 -18.495 -195.050 ;
      RECT -17.825 -199.050 -17.615 -195.050 ;
      RECT -16.945 -199.050 -16.735 -195.050 ;
      RECT -16.065 -199.050 -15.855 -195.050 ;
      RECT -15.185 -199.050 -14.975 -195.050 ;
      RECT -14.305 -199.050 -14.095 -195.050 ;
      RECT -13.425 -199.050 -13.215 -195.050 ;
      RECT -12.545 -199.050 -12.335 -195.050 ;
      RECT -11.665 -199.050 -11.455 -195.050 ;
      RECT -10.785 -199.050 -10.575 -195.050 ;
      RECT -9.905 -199.050 -9.695 -195.050 ;
      RECT -9.025 -199.050 -8.815 -195.050 ;
      RECT -8.145 -199.050 -7.935 -195.050 ;
      RECT -7.265 -199.050 -7.055 -195.050 ;
      RECT -6.385 -199.050 -6.175 -195.050 ;
      RECT -5.505 -199.050 -5.295 -195.050 ;
      RECT -4.625 -199.050 -4.415 -195.050 ;
      RECT 4.415 -199.050 4.625 -195.050 ;
      RECT 5.295 -199.050 5.505 -195.050 ;
      RECT 6.175 -199.050 6.385 -195.050 ;
      RECT 7.055 -199.050 7.265 -195.050 ;
      RECT 7.935 -199.050 8.145 -195.050 ;
      RECT 8.815 -199.050 9.025 -195.050 ;
      RECT 9.695 -199.050 9.905 -195.050 ;
      RECT 10.575 -199.050 10.785 -195.050 ;
      RECT 11.455 -199.050 11.665 -195.050 ;
      RECT 12.335 -199.050 12.545 -195.050 ;
      RECT 13.215 -199.050 13.425 -195.050 ;
      RECT 14.095 -199.050 14.305 -195.050 ;
      RECT 14.975 -199.050 15.185 -195.050 ;
      RECT 15.855 -199.050 16.065 -195.050 ;
      RECT 16.735 -199.050 16.945 -195.050 ;
      RECT 17.615 -199.050 17.825 -195.050 ;
      RECT 18.495 -199.050 18.705 -195.050 ;
      RECT 19.375 -199.050 19.585 -195.050 ;
      RECT 20.255 -199.050 20.465 -195.050 ;
      RECT 21.135 -199.050 21.345 -195.050 ;
      RECT 22.015 -199.050 22.225 -195.050 ;
      RECT 22.895 -199.050 23.105 -195.050 ;
      RECT -36.310 -197.500 -31.790 -196.900 ;
      RECT 31.790 -197.500 36.310 -196.900 ;
      RECT -36.310 -196.900 -35.710 -192.600 ;
      RECT -32.390 -196.900 -31.790 -192.600 ;
      RECT 31.790 -196.900 32.390 -192.600 ;
      RECT 35.710 -196.900 36.310 -192.600 ;
      RECT -34.665 -195.600 -34.455 -193.600 ;
      RECT -34.155 -195.600 -33.945 -193.600 ;
      RECT -33.645 -195.600 -33.435 -193.600 ;
      RECT 33.435 -195.600 33.645 -193.600 ;
      RECT 33.945 -195.600 34.155 -193.600 ;
      RECT 34.455 -195.600 34.665 -193.600 ;
      RECT -27.700 -194.750 -4.710 -194.450 ;
      RECT 4.710 -194.750 27.700 -194.450 ;
      RECT -14.580 -194.450 -12.940 -192.810 ;
      RECT 12.940 -194.450 14.580 -192.810 ;
      RECT -34.195 -193.280 -33.905 -192.900 ;
      RECT 33.905 -193.280 34.195 -192.900 ;
      RECT -36.310 -192.600 -31.790 -192.000 ;
      RECT 31.790 -192.600 36.310 -192.000 ;
      RECT -27.700 -174.960 -27.240 -165.190 ;
      RECT 27.240 -174.960 27.700 -164.890 ;
      RECT -100.000 -170.630 -89.415 -168.630 ;
      RECT 89.415 -170.630 100.000 -168.630 ;
      RECT -27.700 -165.190 27.240 -164.890 ;
      RECT -29.520 -163.890 28.920 -163.290 ;
      RECT -100.600 -155.260 100.600 -154.660 ;
      RECT -151.600 -151.600 151.600 -151.000 ;
      RECT -151.600 -151.000 -151.000 151.000 ;
      RECT 151.000 -151.000 151.600 151.600 ;
      RECT -151.600 151.000 151.000 151.600 ;
    LAYER Metal2 ;
      RECT 51.405 -440.200 52.405 -439.600 ;
      RECT 49.805 -437.600 50.805 -408.760 ;
      RECT 51.405 -437.600 52.405 -404.760 ;
      RECT -1.545 -437.410 4.455 -436.710 ;
      RECT -42.695 -436.260 49.205 -431.560 ;
      RECT -50.635 -430.960 -43.295 -415.360 ;
      RECT -43.295 -430.960 45.605 -420.660 ;
      RECT -52.435 -426.310 -51.435 -425.310 ;
      RECT -42.695 -420.060 49.205 -415.360 ;
      RECT -42.695 -415.360 -1.595 -409.060 ;
      RECT 3.920 -413.760 4.130 -401.630 ;
      RECT 0.920 -411.760 1.130 -400.420 ;
      RECT 1.715 -409.060 2.015 -400.100 ;
      RECT -42.695 -408.460 -1.595 -403.760 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.100 ;
      RECT 0.625 -400.420 1.425 -399.420 ;
      RECT 1.715 -400.100 6.635 -399.640 ;
      RECT 51.405 -393.390 52.405 -392.790 ;
      RECT -13.370 -362.880 -12.970 -360.430 ;
      RECT -0.900 -361.725 -0.600 -355.210 ;
      RECT 0.600 -361.725 0.900 -355.210 ;
      RECT -4.490 -360.830 -4.090 -360.430 ;
      RECT -2.990 -360.830 -2.590 -360.430 ;
      RECT 2.590 -360.830 2.990 -360.430 ;
      RECT 4.090 -360.830 4.490 -360.430 ;
      RECT -11.970 -359.930 -11.570 -359.530 ;
      RECT -13.505 -359.030 -13.005 -358.730 ;
      RECT -1.950 -355.210 -0.150 -349.300 ;
      RECT 0.150 -355.210 1.950 -349.300 ;
      RECT -1.950 -338.750 -0.150 -327.230 ;
      RECT 0.150 -338.750 1.950 -327.230 ;
      RECT -0.900 -327.230 -0.600 -317.845 ;
      RECT 0.600 -327.230 0.900 -317.845 ;
      RECT -13.505 -320.840 -13.005 -320.540 ;
      RECT -11.970 -320.040 -11.570 -319.640 ;
      RECT -13.370 -319.140 -12.970 -316.690 ;
      RECT -4.490 -319.140 -4.090 -318.740 ;
      RECT -2.990 -319.140 -2.590 -318.740 ;
      RECT 2.590 -319.140 2.990 -318.740 ;
      RECT 4.090 -319.140 4.490 -318.740 ;
      RECT -62.430 -284.200 -61.770 -283.600 ;
      RECT 61.770 -284.200 62.430 -283.600 ;
      RECT -59.150 -274.000 -57.510 -272.360 ;
      RECT 57.510 -274.000 59.150 -272.360 ;
      RECT -19.255 -255.630 19.255 -255.030 ;
      RECT -21.060 -254.790 21.060 -253.255 ;
      RECT -22.660 -253.015 22.660 -251.505 ;
      RECT -21.060 -251.265 21.060 -249.730 ;
      RECT -20.275 -249.490 20.275 -248.890 ;
      RECT -6.780 -224.030 6.780 -221.655 ;
      RECT -8.380 -221.415 8.380 -219.905 ;
      RECT -6.780 -219.665 6.780 -217.290 ;
      RECT -23.150 -199.050 23.150 -195.050 ;
      RECT -34.510 -197.500 -33.910 -196.900 ;
      RECT 33.910 -197.500 34.510 -196.900 ;
      RECT -34.665 -196.400 -32.110 -196.100 ;
      RECT 32.110 -196.400 34.455 -196.100 ;
      RECT 34.455 -196.400 34.665 -193.600 ;
      RECT -34.665 -196.100 -34.455 -193.600 ;
      RECT -33.645 -196.100 -33.435 -193.600 ;
      RECT 33.435 -196.100 33.645 -193.600 ;
      RECT -34.155 -195.600 -33.945 -193.600 ;
      RECT 33.945 -195.600 34.155 -193.600 ;
      RECT -26.750 -194.750 -26.250 -194.450 ;
      RECT 26.250 -194.750 26.750 -194.450 ;
      RECT -14.580 -194.450 -12.940 -192.810 ;
      RECT 12.940 -194.450 14.580 -192.810 ;
      RECT -36.010 -193.190 -33.905 -192.900 ;
      RECT 33.905 -193.190 36.010 -192.900 ;
      RECT -91.915 -170.630 -89.415 -168.630 ;
      RECT 89.415 -170.630 91.915 -168.630 ;
      RECT -1.000 -165.190 1.000 -164.890 ;
    LAYER Metal3 ;
      RECT -52.435 -445.230 -51.435 -425.310 ;
      RECT -1.545 -445.230 4.455 -426.960 ;
      RECT 49.805 -445.230 50.805 -435.600 ;
      RECT 51.405 -445.230 52.405 -435.600 ;
      RECT -25.145 -408.460 -19.145 -399.420 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT 0.625 -400.420 111.500 -399.420 ;
      RECT 51.405 -393.390 52.405 -392.790 ;
      RECT -13.370 -360.830 4.490 -360.430 ;
      RECT -15.500 -359.930 -11.570 -359.530 ;
      RECT -15.500 -359.530 -15.100 -320.040 ;
      RECT -114.500 -359.030 -19.630 -358.730 ;
      RECT -13.505 -359.030 -13.005 -358.730 ;
      RECT -1.950 -354.700 -1.330 -349.810 ;
      RECT 1.330 -354.700 1.950 -349.810 ;
      RECT -108.500 -340.285 -15.500 -339.285 ;
      RECT -1.950 -338.240 -1.330 -327.740 ;
      RECT 1.330 -338.240 1.950 -327.740 ;
      RECT -117.500 -320.840 -19.630 -320.540 ;
      RECT -13.505 -320.840 -13.005 -320.540 ;
      RECT -15.500 -320.040 -11.570 -319.640 ;
      RECT -13.370 -319.140 4.490 -318.740 ;
      RECT -90.000 -284.200 114.500 -283.600 ;
      RECT -59.150 -274.000 -57.510 -272.360 ;
      RECT 57.510 -274.000 59.150 -272.360 ;
      RECT -57.510 -272.960 -26.400 -272.360 ;
      RECT 26.400 -272.960 57.510 -272.360 ;
      RECT -27.400 -255.630 19.255 -255.030 ;
      RECT -78.500 -254.790 21.060 -253.255 ;
      RECT -22.160 -253.015 22.160 -251.505 ;
      RECT -21.060 -251.265 78.500 -249.730 ;
      RECT -20.275 -249.490 27.400 -248.890 ;
      RECT -78.500 -224.030 6.780 -221.655 ;
      RECT -6.780 -219.665 78.500 -217.290 ;
      RECT -111.500 -208.260 90.000 -207.660 ;
      RECT -108.500 -206.660 90.000 -206.060 ;
      RECT -90.000 -205.060 111.500 -204.460 ;
      RECT -90.000 -203.460 108.500 -202.860 ;
      RECT -1.000 -199.050 1.000 -195.050 ;
      RECT -34.510 -197.500 -33.910 -196.900 ;
      RECT 33.910 -197.500 34.510 -196.900 ;
      RECT -32.505 -196.500 -32.005 -196.000 ;
      RECT 32.005 -196.500 32.505 -196.000 ;
      RECT -34.150 -194.745 -26.355 -194.455 ;
      RECT 26.355 -194.745 34.150 -194.455 ;
      RECT -14.580 -194.450 -12.940 -192.810 ;
      RECT 12.940 -194.450 14.580 -192.810 ;
      RECT -36.115 -193.295 -35.615 -192.795 ;
      RECT 35.615 -193.295 36.115 -192.795 ;
      RECT -91.915 -170.630 -89.415 -168.630 ;
      RECT 89.415 -170.630 91.915 -168.630 ;
      RECT -1.000 -165.190 1.000 -161.160 ;
      RECT -40.050 -161.760 -1.000 -161.160 ;
    LAYER Metal4 ;
      RECT -108.500 -446.230 -107.500 -206.060 ;
      RECT 51.405 -446.230 52.405 -392.790 ;
      RECT -117.500 -445.230 -116.500 -320.540 ;
      RECT -114.500 -445.230 -113.500 -358.730 ;
      RECT -111.500 -445.230 -110.500 -207.660 ;
      RECT 107.500 -445.230 108.500 -202.860 ;
      RECT 113.500 -445.230 114.500 -283.600 ;
      RECT -107.500 -444.230 4.455 -443.230 ;
      RECT -25.145 -408.460 -19.145 -399.420 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT 110.500 -400.420 111.500 -204.460 ;
      RECT -20.130 -359.030 -13.005 -358.730 ;
      RECT -1.950 -354.700 -1.330 -349.810 ;
      RECT 1.330 -354.700 1.950 -349.810 ;
      RECT -1.950 -338.240 -1.330 -327.740 ;
      RECT 1.330 -338.240 1.950 -327.740 ;
      RECT -20.130 -320.840 -13.005 -320.540 ;
      RECT -59.150 -274.000 -57.510 -272.360 ;
      RECT 57.510 -274.000 59.150 -272.360 ;
      RECT -27.400 -272.960 -26.400 -255.030 ;
      RECT 26.400 -272.960 27.400 -248.890 ;
      RECT -78.000 -254.790 -72.000 -253.255 ;
      RECT -22.160 -253.015 -19.145 -251.505 ;
      RECT 72.000 -251.265 78.000 -249.730 ;
      RECT -78.000 -224.030 -72.000 -221.655 ;
      RECT 72.000 -219.665 78.000 -217.290 ;
      RECT -1.000 -208.260 1.000 -195.050 ;
      RECT -34.460 -206.660 -33.960 -196.950 ;
      RECT 33.960 -206.660 34.460 -196.950 ;
      RECT -36.115 -205.060 -35.615 -192.795 ;
      RECT 35.615 -205.060 36.115 -192.795 ;
      RECT -40.050 -203.460 -39.050 -161.160 ;
      RECT -32.505 -203.460 -32.005 -196.000 ;
      RECT 32.005 -203.460 32.505 -196.000 ;
      RECT -14.580 -194.450 -12.940 -192.810 ;
      RECT 12.940 -194.450 14.580 -192.810 ;
      RECT -91.915 -170.630 -89.415 -168.630 ;
      RECT 89.415 -170.630 91.915 -168.630 ;
    LAYER Metal5 ;
      RECT 7.235 -412.620 20.435 -399.420 ;
      RECT -25.145 -408.460 -19.145 -399.420 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT -14.500 -358.230 -2.550 -321.340 ;
      RECT 2.550 -358.230 14.500 -321.340 ;
      RECT -1.950 -354.700 -1.330 -349.810 ;
      RECT 1.330 -354.700 1.950 -349.810 ;
      RECT -78.500 -344.785 -14.500 -334.785 ;
      RECT 14.500 -344.785 78.500 -334.785 ;
      RECT -1.950 -338.240 -1.330 -327.740 ;
      RECT 1.330 -338.240 1.950 -327.740 ;
      RECT -59.150 -274.000 -57.510 -272.360 ;
      RECT 57.510 -274.000 59.150 -272.360 ;
      RECT -66.100 -270.860 -28.900 -233.660 ;
      RECT 28.900 -270.860 66.100 -233.660 ;
      RECT -78.500 -257.260 -66.100 -247.260 ;
      RECT 66.100 -257.260 78.500 -247.260 ;
      RECT -22.160 -253.015 -19.145 -251.505 ;
      RECT -78.000 -224.030 -72.000 -221.655 ;
      RECT 72.000 -219.665 78.000 -217.290 ;
      RECT -14.580 -194.450 -12.940 -192.810 ;
      RECT 12.940 -194.450 14.580 -192.810 ;
      RECT -88.915 -193.460 -61.085 -165.630 ;
      RECT 61.085 -193.460 88.915 -165.630 ;
      RECT -26.520 -192.210 -1.000 -165.690 ;
      RECT 1.000 -192.210 26.520 -165.690 ;
      RECT -91.915 -170.630 -88.915 -168.630 ;
      RECT 88.915 -170.630 91.915 -168.630 ;
      RECT -26.520 -165.690 -2.500 -155.630 ;
      RECT 2.500 -165.690 26.520 -155.630 ;
    LAYER TopMetal1 ;
      RECT 8.165 -411.690 19.505 -402.630 ;
      RECT -25.465 -408.780 -22.480 -399.100 ;
      RECT -22.480 -408.780 -18.825 -399.100 ;
      RECT 4.675 -402.630 19.505 -400.350 ;
      RECT -25.145 -399.100 -22.480 -251.505 ;
      RECT -22.480 -399.100 -19.145 -253.335 ;
      RECT -13.565 -357.295 -3.485 -347.215 ;
      RECT 3.485 -357.295 13.565 -347.215 ;
      RECT -3.485 -355.210 -0.820 -349.300 ;
      RECT 0.820 -355.210 3.485 -349.300 ;
      RECT -79.000 -345.205 -71.000 -192.775 ;
      RECT 71.000 -345.205 79.000 -192.775 ;
      RECT -13.565 -343.705 -3.485 -322.275 ;
      RECT 3.485 -343.705 13.565 -322.275 ;
      RECT -3.485 -338.750 -0.820 -327.230 ;
      RECT 0.820 -338.750 3.485 -327.230 ;
      RECT -59.470 -274.320 -57.190 -272.040 ;
      RECT 57.190 -274.320 59.470 -272.040 ;
      RECT -59.150 -272.040 -57.510 -269.900 ;
      RECT 57.510 -272.040 59.150 -269.900 ;
      RECT -65.140 -269.900 -29.860 -234.620 ;
      RECT 29.860 -269.900 65.140 -234.620 ;
      RECT -22.480 -253.335 -18.825 -251.185 ;
      RECT -14.900 -194.770 -12.620 -191.420 ;
      RECT 12.620 -194.770 14.900 -191.420 ;
      RECT -88.230 -192.775 -61.770 -166.315 ;
      RECT 61.770 -192.775 88.230 -166.315 ;
      RECT -25.730 -191.420 -1.790 -167.480 ;
      RECT 1.790 -191.420 25.730 -167.480 ;
      RECT -79.000 -166.315 -71.000 -163.630 ;
      RECT 71.000 -166.315 79.000 -163.630 ;
      RECT -71.000 -163.630 -2.500 -155.630 ;
      RECT 2.500 -163.630 71.000 -155.630 ;
      POLYGON 6.010 -114.000 -5.990 -102.000 29.000 -102.000 29.000 -114.000 ;
      POLYGON -5.990 -102.000 -10.990 -97.000 5.990 -97.000 10.990 -102.000 ;
      POLYGON -29.000 -97.000 -29.000 -85.000 -6.010 -85.000 5.990 -97.000 ;
      POLYGON -29.000 102.000 -29.000 114.000 5.990 114.000 -6.010 102.000 ;
      POLYGON -10.990 114.000 -5.990 119.000 10.990 119.000 5.990 114.000 ;
      POLYGON -5.990 119.000 6.010 131.000 29.000 131.000 29.000 119.000 ;
    LAYER TopMetal2 ;
      RECT -14.500 -163.630 -2.500 -119.000 ;
      RECT 2.500 -163.630 14.500 -119.000 ;
      POLYGON -54.285 -131.000 -66.285 -119.000 -14.500 -119.000 -14.500 -131.000 ;
      POLYGON 14.500 -131.000 14.500 -119.000 66.285 -119.000 54.285 -131.000 ;
      POLYGON -66.285 -119.000 -119.000 -66.285 -119.000 -49.310 -49.310 -119.000 ;
      POLYGON 49.310 -119.000 119.000 -49.310 131.000 -49.310 131.000 -54.285 66.285 -119.000 ;
      POLYGON -47.235 -114.000 -59.235 -102.000 -10.990 -102.000 -10.990 -114.000 ;
      POLYGON -10.990 -114.000 -10.990 -102.000 6.010 -85.000 10.990 -85.000 10.990 -97.000 -6.010 -114.000 ;
      POLYGON 17.000 -114.000 17.000 -102.000 59.235 -102.000 47.235 -114.000 ;
      POLYGON -59.235 -102.000 -102.000 -59.235 -102.000 -42.260 -42.260 -102.000 ;
      POLYGON 42.260 -102.000 102.000 -42.260 114.000 -42.260 114.000 -47.235 59.235 -102.000 ;
      POLYGON -40.185 -97.000 -52.185 -85.000 -17.000 -85.000 -17.000 -97.000 ;
      POLYGON 10.990 -97.000 10.990 -85.000 52.185 -85.000 40.185 -97.000 ;
      POLYGON -52.185 -85.000 -85.000 -52.185 -85.000 -35.210 -35.210 -85.000 ;
      POLYGON 35.210 -85.000 85.000 -35.210 97.000 -35.210 97.000 -40.185 52.185 -85.000 ;
      POLYGON -119.000 -66.285 -131.000 -54.285 -131.000 49.310 -119.000 49.310 ;
      POLYGON -102.000 -59.235 -114.000 -47.235 -114.000 42.260 -102.000 42.260 ;
      POLYGON -85.000 -52.185 -97.000 -40.185 -97.000 35.210 -85.000 35.210 ;
      POLYGON 119.000 -49.310 119.000 66.285 131.000 54.285 131.000 -49.310 ;
      POLYGON 102.000 -42.260 102.000 59.235 114.000 47.235 114.000 -42.260 ;
      POLYGON 85.000 -35.210 85.000 52.185 97.000 40.185 97.000 -35.210 ;
      POLYGON -97.000 35.210 -97.000 40.185 -52.185 85.000 -35.210 85.000 -85.000 35.210 ;
      POLYGON 85.000 35.210 35.210 85.000 52.185 85.000 85.000 52.185 ;
      POLYGON -114.000 42.260 -114.000 47.235 -59.235 102.000 -42.260 102.000 -102.000 42.260 ;
      POLYGON 102.000 42.260 42.260 102.000 59.235 102.000 102.000 59.235 ;
      POLYGON -131.000 49.310 -131.000 54.285 -66.285 119.000 -49.310 119.000 -119.000 49.310 ;
      POLYGON 119.000 49.310 49.310 119.000 66.285 119.000 119.000 66.285 ;
      POLYGON -52.185 85.000 -40.185 97.000 40.185 97.000 52.185 85.000 ;
      POLYGON -59.235 102.000 -47.235 114.000 -17.000 114.000 -17.000 102.000 ;
      POLYGON 6.010 102.000 -10.990 119.000 -10.990 131.000 -6.010 131.000 10.990 114.000 10.990 102.000 ;
      POLYGON 10.990 102.000 10.990 114.000 47.235 114.000 59.235 102.000 ;
      POLYGON -66.285 119.000 -54.285 131.000 -10.990 131.000 -10.990 119.000 ;
      POLYGON 17.000 119.000 17.000 131.000 54.285 131.000 66.285 119.000 ;
  END
END vco

END LIBRARY
