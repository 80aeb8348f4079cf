VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vco
  CLASS BLOCK ;
  ORIGIN 151.630 443.600 ;
  FOREIGN vco 0 0 ;
  SIZE 303.260 BY 595.230 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -1.545 -443.600 4.455 -442.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 51.405 -443.600 52.405 -442.600 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.805 -443.600 50.805 -442.600 ;
    END
  END EN
  PIN VTUNE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -111.500 -443.600 -110.500 -442.600 ;
    END
  END VTUNE
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -114.500 -443.600 -113.500 -442.600 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -117.500 -443.600 -116.500 -442.600 ;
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
        RECT -52.435 -443.600 -51.435 -442.600 ;
    END
  END IREF
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 107.500 -443.600 108.500 -442.600 ;
    END
  END VBIAS
  PIN VGATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 113.500 -443.600 114.500 -442.600 ;
    END
  END VGATE
  OBS
    LAYER Metal1 ;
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
      RECT -100.600 -393.390 100.600 -392.790 ;
      RECT -100.600 -392.790 -100.000 -327.425 ;
      RECT 100.000 -392.790 100.600 -155.260 ;
      RECT -62.430 -390.210 -61.770 -389.610 ;
      RECT 61.770 -390.210 62.430 -389.610 ;
      RECT -62.330 -389.610 -61.870 -388.310 ;
      RECT 61.870 -389.610 62.330 -388.310 ;
      RECT -62.330 -380.350 -57.510 -380.050 ;
      RECT 57.510 -380.350 62.330 -380.050 ;
      RECT -59.150 -380.050 -57.510 -378.370 ;
      RECT 57.510 -380.050 59.150 -378.370 ;
      RECT -22.660 -363.240 22.660 -362.640 ;
      RECT -22.660 -362.640 -22.060 -353.900 ;
      RECT 22.060 -362.640 22.660 -353.300 ;
      RECT -19.255 -361.640 19.255 -361.040 ;
      RECT -21.015 -360.820 -20.805 -355.450 ;
      RECT -20.505 -360.820 -20.295 -355.720 ;
      RECT -19.995 -360.820 -19.785 -355.720 ;
      RECT -19.485 -360.820 -19.275 -355.720 ;
      RECT -18.975 -360.820 -18.765 -355.720 ;
      RECT -18.465 -360.820 -18.255 -355.720 ;
      RECT -17.955 -360.820 -17.745 -355.720 ;
      RECT -17.445 -360.820 -17.235 -355.720 ;
      RECT -16.935 -360.820 -16.725 -355.720 ;
      RECT -16.425 -360.820 -16.215 -355.720 ;
      RECT -15.915 -360.820 -15.705 -355.720 ;
      RECT -15.405 -360.820 -15.195 -355.720 ;
      RECT -14.895 -360.820 -14.685 -355.720 ;
      RECT -14.385 -360.820 -14.175 -355.720 ;
      RECT -13.875 -360.820 -13.665 -355.720 ;
      RECT -13.365 -360.820 -13.155 -355.720 ;
      RECT -12.855 -360.820 -12.645 -355.720 ;
      RECT -12.345 -360.820 -12.135 -355.720 ;
      RECT -11.835 -360.820 -11.625 -355.720 ;
      RECT -11.325 -360.820 -11.115 -355.720 ;
      RECT -10.815 -360.820 -10.605 -355.720 ;
      RECT -10.305 -360.820 -10.095 -355.720 ;
      RECT -9.795 -360.820 -9.585 -355.720 ;
      RECT -9.285 -360.820 -9.075 -355.720 ;
      RECT -8.775 -360.820 -8.565 -355.720 ;
      RECT -8.265 -360.820 -8.055 -355.720 ;
      RECT -7.755 -360.820 -7.545 -355.720 ;
      RECT -7.245 -360.820 -7.035 -355.720 ;
      RECT -6.735 -360.820 -6.525 -355.720 ;
      RECT -6.225 -360.820 -6.015 -355.720 ;
      RECT -5.715 -360.820 -5.505 -355.720 ;
      RECT -5.205 -360.820 -4.995 -355.720 ;
      RECT -4.695 -360.820 -4.485 -355.720 ;
      RECT -4.185 -360.820 -3.975 -355.720 ;
      RECT -3.675 -360.820 -3.465 -355.720 ;
      RECT -3.165 -360.820 -2.955 -355.720 ;
      RECT -2.655 -360.820 -2.445 -355.720 ;
      RECT -2.145 -360.820 -1.935 -355.720 ;
      RECT -1.635 -360.820 -1.425 -355.720 ;
      RECT -1.125 -360.820 -0.915 -355.720 ;
      RECT -0.615 -360.820 -0.405 -355.720 ;
      RECT -0.105 -360.820 0.105 -355.720 ;
      RECT 0.405 -360.820 0.615 -355.720 ;
      RECT 0.915 -360.820 1.125 -355.720 ;
      RECT 1.425 -360.820 1.635 -355.720 ;
      RECT 1.935 -360.820 2.145 -355.720 ;
      RECT 2.445 -360.820 2.655 -355.720 ;
      RECT 2.955 -360.820 3.165 -355.720 ;
      RECT 3.465 -360.820 3.675 -355.720 ;
      RECT 3.975 -360.820 4.185 -355.720 ;
      RECT 4.485 -360.820 4.695 -355.720 ;
      RECT 4.995 -360.820 5.205 -355.720 ;
      RECT 5.505 -360.820 5.715 -355.720 ;
      RECT 6.015 -360.820 6.225 -355.720 ;
      RECT 6.525 -360.820 6.735 -355.720 ;
      RECT 7.035 -360.820 7.245 -355.720 ;
      RECT 7.545 -360.820 7.755 -355.720 ;
      RECT 8.055 -360.820 8.265 -355.720 ;
      RECT 8.565 -360.820 8.775 -355.720 ;
      RECT 9.075 -360.820 9.285 -355.720 ;
      RECT 9.585 -360.820 9.795 -355.720 ;
      RECT 10.095 -360.820 10.305 -355.720 ;
      RECT 10.605 -360.820 10.815 -355.720 ;
      RECT 11.115 -360.820 11.325 -355.720 ;
      RECT 11.625 -360.820 11.835 -355.720 ;
      RECT 12.135 -360.820 12.345 -355.720 ;
      RECT 12.645 -360.820 12.855 -355.720 ;
      RECT 13.155 -360.820 13.365 -355.720 ;
      RECT 13.665 -360.820 13.875 -355.720 ;
      RECT 14.175 -360.820 14.385 -355.720 ;
      RECT 14.685 -360.820 14.895 -355.720 ;
      RECT 15.195 -360.820 15.405 -355.720 ;
      RECT 15.705 -360.820 15.915 -355.720 ;
      RECT 16.215 -360.820 16.425 -355.720 ;
      RECT 16.725 -360.820 16.935 -355.720 ;
      RECT 17.235 -360.820 17.445 -355.720 ;
      RECT 17.745 -360.820 17.955 -355.720 ;
      RECT 18.255 -360.820 18.465 -355.720 ;
      RECT 18.765 -360.820 18.975 -355.720 ;
      RECT 19.275 -360.820 19.485 -355.720 ;
      RECT 19.785 -360.820 19.995 -355.720 ;
      RECT 20.295 -360.820 20.505 -355.720 ;
      RECT 20.805 -360.820 21.015 -355.450 ;
      RECT -20.275 -355.500 20.275 -354.900 ;
      RECT -21.015 -355.450 -20.525 -355.290 ;
      RECT 20.525 -355.450 21.015 -355.290 ;
      RECT -22.660 -353.900 22.060 -353.300 ;
      RECT -8.380 -331.640 7.780 -331.040 ;
      RECT 7.780 -331.640 8.380 -327.425 ;
      RECT -8.380 -331.040 -7.780 -322.300 ;
      RECT -4.975 -330.040 4.975 -329.440 ;
      RECT -6.735 -329.220 -6.525 -323.850 ;
      RECT -6.225 -329.220 -6.015 -324.120 ;
      RECT -5.715 -329.220 -5.505 -324.120 ;
      RECT -5.205 -329.220 -4.995 -324.120 ;
      RECT -4.695 -329.220 -4.485 -324.120 ;
      RECT -4.185 -329.220 -3.975 -324.120 ;
      RECT -3.675 -329.220 -3.465 -324.120 ;
      RECT -3.165 -329.220 -2.955 -324.120 ;
      RECT -2.655 -329.220 -2.445 -324.120 ;
      RECT -2.145 -329.220 -1.935 -324.120 ;
      RECT -1.635 -329.220 -1.425 -324.120 ;
      RECT -1.125 -329.220 -0.915 -324.120 ;
      RECT -0.615 -329.220 -0.405 -324.120 ;
      RECT -0.105 -329.220 0.105 -324.120 ;
      RECT 0.405 -329.220 0.615 -324.120 ;
      RECT 0.915 -329.220 1.125 -324.120 ;
      RECT 1.425 -329.220 1.635 -324.120 ;
      RECT 1.935 -329.220 2.145 -324.120 ;
      RECT 2.445 -329.220 2.655 -324.120 ;
      RECT 2.955 -329.220 3.165 -324.120 ;
      RECT 3.465 -329.220 3.675 -324.120 ;
      RECT 3.975 -329.220 4.185 -324.120 ;
      RECT 4.485 -329.220 4.695 -324.120 ;
      RECT 4.995 -329.220 5.205 -324.120 ;
      RECT 5.505 -329.220 5.715 -324.120 ;
      RECT 6.015 -329.220 6.225 -324.120 ;
      RECT 6.525 -329.220 6.735 -323.850 ;
      RECT -100.600 -327.425 -8.380 -325.915 ;
      RECT 7.780 -327.425 100.000 -325.915 ;
      RECT -100.600 -325.915 -100.000 -284.665 ;
      RECT 7.780 -325.915 8.380 -321.700 ;
      RECT -5.995 -323.900 5.995 -323.300 ;
      RECT -6.735 -323.850 -6.245 -323.690 ;
      RECT 6.245 -323.850 6.735 -323.690 ;
      RECT -8.380 -322.300 7.780 -321.700 ;
      RECT -17.100 -313.640 15.500 -313.040 ;
      RECT 15.500 -313.640 16.100 -284.665 ;
      RECT -17.100 -313.040 -16.500 -216.290 ;
      RECT -16.500 -287.760 -13.600 -286.760 ;
      RECT -13.275 -287.760 -13.065 -286.760 ;
      RECT -12.000 -286.630 -11.540 -286.330 ;
      RECT -3.020 -286.630 -2.560 -286.330 ;
      RECT 2.560 -286.630 3.020 -286.330 ;
      RECT 4.060 -286.630 4.520 -286.330 ;
      RECT -0.980 -286.610 -0.520 -286.310 ;
      RECT 0.520 -286.610 0.980 -286.310 ;
      RECT -4.520 -286.590 -4.060 -286.290 ;
      RECT 11.540 -286.590 15.500 -286.290 ;
      RECT -13.555 -286.440 -13.295 -283.610 ;
      RECT -11.920 -286.330 -11.620 -284.410 ;
      RECT -2.940 -286.330 -2.640 -285.310 ;
      RECT 2.640 -286.330 2.940 -285.310 ;
      RECT 4.140 -286.330 4.440 -285.310 ;
      RECT -4.440 -286.290 -4.140 -285.310 ;
      RECT -100.600 -284.665 -17.100 -282.665 ;
      RECT 15.500 -284.665 100.000 -282.665 ;
      RECT -13.295 -283.910 -0.150 -283.610 ;
      RECT -0.150 -283.910 0.150 -280.650 ;
      RECT -100.600 -282.665 -100.000 -155.260 ;
      RECT 15.500 -282.665 16.100 -216.290 ;
      RECT -1.930 -280.650 1.730 -280.390 ;
      RECT 1.730 -280.650 1.930 -274.520 ;
      RECT -1.930 -280.390 -1.730 -274.520 ;
      RECT -2.680 -280.090 -2.380 -274.180 ;
      RECT 2.380 -280.090 2.680 -274.180 ;
      RECT -1.500 -280.045 1.500 -279.835 ;
      RECT -1.500 -279.535 1.500 -279.325 ;
      RECT -1.500 -279.025 1.500 -278.815 ;
      RECT -1.500 -278.515 1.500 -278.305 ;
      RECT -1.500 -278.005 1.500 -277.795 ;
      RECT -1.500 -277.495 1.500 -277.285 ;
      RECT -1.500 -276.985 1.500 -276.775 ;
      RECT -1.500 -276.475 1.500 -276.265 ;
      RECT -1.500 -275.965 1.500 -275.755 ;
      RECT -1.500 -275.455 1.500 -275.245 ;
      RECT -1.500 -274.945 1.500 -274.735 ;
      RECT -1.500 -274.435 1.500 -274.225 ;
      RECT -2.680 -263.630 -2.380 -252.110 ;
      RECT 2.380 -263.630 2.680 -252.110 ;
      RECT -1.500 -263.585 1.500 -263.375 ;
      RECT -1.930 -263.290 -1.730 -251.810 ;
      RECT 1.730 -263.290 1.930 -251.550 ;
      RECT -1.500 -263.075 1.500 -262.865 ;
      RECT -1.500 -262.565 1.500 -262.355 ;
      RECT -1.500 -262.055 1.500 -261.845 ;
      RECT -1.500 -261.545 1.500 -261.335 ;
      RECT -1.500 -261.035 1.500 -260.825 ;
      RECT -1.500 -260.525 1.500 -260.315 ;
      RECT -1.500 -260.015 1.500 -259.805 ;
      RECT -1.500 -259.505 1.500 -259.295 ;
      RECT -1.500 -258.995 1.500 -258.785 ;
      RECT -1.500 -258.485 1.500 -258.275 ;
      RECT -1.500 -257.975 1.500 -257.765 ;
      RECT -1.500 -257.465 1.500 -257.255 ;
      RECT -1.500 -256.955 1.500 -256.745 ;
      RECT -1.500 -256.445 1.500 -256.235 ;
      RECT -1.500 -255.935 1.500 -255.725 ;
      RECT -1.500 -255.425 1.500 -255.215 ;
      RECT -1.500 -254.915 1.500 -254.705 ;
      RECT -1.500 -254.405 1.500 -254.195 ;
      RECT -1.500 -253.895 1.500 -253.685 ;
      RECT -1.500 -253.385 1.500 -253.175 ;
      RECT -1.500 -252.875 1.500 -252.665 ;
      RECT -1.500 -252.365 1.500 -252.155 ;
      RECT -1.930 -251.810 1.730 -251.550 ;
      RECT -0.150 -251.550 0.150 -245.420 ;
      RECT -13.555 -245.720 -13.295 -242.890 ;
      RECT -13.295 -245.720 -0.150 -245.420 ;
      RECT -11.920 -244.920 -11.620 -243.000 ;
      RECT -4.440 -244.020 -4.140 -243.040 ;
      RECT -2.940 -244.020 -2.640 -243.000 ;
      RECT 2.640 -244.020 2.940 -243.000 ;
      RECT 4.140 -244.020 4.440 -243.000 ;
      RECT -4.520 -243.040 -4.060 -242.740 ;
      RECT 11.540 -243.040 15.500 -242.740 ;
      RECT -0.980 -243.020 -0.520 -242.720 ;
      RECT 0.520 -243.020 0.980 -242.720 ;
      RECT -12.000 -243.000 -11.540 -242.700 ;
      RECT -3.020 -243.000 -2.560 -242.700 ;
      RECT 2.560 -243.000 3.020 -242.700 ;
      RECT 4.060 -243.000 4.520 -242.700 ;
      RECT -16.500 -242.570 -13.600 -241.570 ;
      RECT -13.275 -242.570 -13.065 -241.570 ;
      RECT -17.100 -216.290 16.100 -215.690 ;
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
      RECT -62.430 -390.210 -61.770 -389.610 ;
      RECT 61.770 -390.210 62.430 -389.610 ;
      RECT -59.150 -380.010 -57.510 -378.370 ;
      RECT 57.510 -380.010 59.150 -378.370 ;
      RECT -19.255 -361.640 19.255 -361.040 ;
      RECT -21.060 -360.800 21.060 -359.265 ;
      RECT -22.660 -359.025 22.660 -357.515 ;
      RECT -21.060 -357.275 21.060 -355.740 ;
      RECT -20.275 -355.500 20.275 -354.900 ;
      RECT -6.780 -330.040 6.780 -327.665 ;
      RECT -8.380 -327.425 8.380 -325.915 ;
      RECT -6.780 -325.675 6.780 -323.300 ;
      RECT -13.370 -287.760 -12.970 -285.310 ;
      RECT -0.900 -286.605 -0.600 -280.090 ;
      RECT 0.600 -286.605 0.900 -280.090 ;
      RECT -4.490 -285.710 -4.090 -285.310 ;
      RECT -2.990 -285.710 -2.590 -285.310 ;
      RECT 2.590 -285.710 2.990 -285.310 ;
      RECT 4.090 -285.710 4.490 -285.310 ;
      RECT -11.970 -284.810 -11.570 -284.410 ;
      RECT -13.505 -283.910 -13.005 -283.610 ;
      RECT -1.950 -280.090 -0.150 -274.180 ;
      RECT 0.150 -280.090 1.950 -274.180 ;
      RECT -1.950 -263.630 -0.150 -252.110 ;
      RECT 0.150 -263.630 1.950 -252.110 ;
      RECT -0.900 -252.110 -0.600 -242.725 ;
      RECT 0.600 -252.110 0.900 -242.725 ;
      RECT -13.505 -245.720 -13.005 -245.420 ;
      RECT -11.970 -244.920 -11.570 -244.520 ;
      RECT -13.370 -244.020 -12.970 -241.570 ;
      RECT -4.490 -244.020 -4.090 -243.620 ;
      RECT -2.990 -244.020 -2.590 -243.620 ;
      RECT 2.590 -244.020 2.990 -243.620 ;
      RECT 4.090 -244.020 4.490 -243.620 ;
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
      RECT -52.435 -442.600 -51.435 -425.310 ;
      RECT -1.545 -442.600 4.455 -426.960 ;
      RECT 49.805 -442.600 50.805 -435.600 ;
      RECT 51.405 -442.600 52.405 -435.600 ;
      RECT -25.145 -408.460 -19.145 -399.420 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT 0.625 -400.420 111.500 -399.420 ;
      RECT 51.405 -393.390 52.405 -392.790 ;
      RECT -90.000 -390.210 114.500 -389.610 ;
      RECT -59.150 -380.010 -57.510 -378.370 ;
      RECT 57.510 -380.010 59.150 -378.370 ;
      RECT -57.510 -378.970 -24.400 -378.370 ;
      RECT 24.400 -378.970 57.510 -378.370 ;
      RECT -25.400 -361.640 19.255 -361.040 ;
      RECT -78.500 -360.800 21.060 -359.265 ;
      RECT -22.160 -359.025 22.160 -357.515 ;
      RECT -21.060 -357.275 78.500 -355.740 ;
      RECT -20.275 -355.500 25.400 -354.900 ;
      RECT -78.500 -330.040 6.780 -327.665 ;
      RECT -6.780 -325.675 78.500 -323.300 ;
      RECT -13.370 -285.710 4.490 -285.310 ;
      RECT -15.500 -284.810 -11.570 -284.410 ;
      RECT -15.500 -284.410 -15.100 -244.920 ;
      RECT -114.500 -283.910 -19.630 -283.610 ;
      RECT -13.505 -283.910 -13.005 -283.610 ;
      RECT -1.950 -279.580 -1.330 -274.690 ;
      RECT 1.330 -279.580 1.950 -274.690 ;
      RECT -108.500 -265.165 -15.500 -264.165 ;
      RECT -1.950 -263.120 -1.330 -252.620 ;
      RECT 1.330 -263.120 1.950 -252.620 ;
      RECT -117.500 -245.720 -19.630 -245.420 ;
      RECT -13.505 -245.720 -13.005 -245.420 ;
      RECT -15.500 -244.920 -11.570 -244.520 ;
      RECT -13.370 -244.020 4.490 -243.620 ;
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
      RECT -108.500 -443.600 -107.500 -206.060 ;
      RECT 51.405 -443.600 52.405 -392.790 ;
      RECT -117.500 -442.600 -116.500 -245.420 ;
      RECT -114.500 -442.600 -113.500 -283.610 ;
      RECT -111.500 -442.600 -110.500 -207.660 ;
      RECT 107.500 -442.600 108.500 -202.860 ;
      RECT 113.500 -442.600 114.500 -389.610 ;
      RECT -107.500 -441.600 4.455 -440.600 ;
      RECT -24.145 -408.460 -20.145 -357.515 ;
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT 110.500 -400.420 111.500 -204.460 ;
      RECT -59.150 -380.010 -57.510 -378.370 ;
      RECT 57.510 -380.010 59.150 -378.370 ;
      RECT -25.400 -378.970 -24.400 -361.040 ;
      RECT 24.400 -378.970 25.400 -354.900 ;
      RECT -78.000 -360.800 -72.000 -359.265 ;
      RECT 72.000 -357.275 78.000 -355.740 ;
      RECT -78.000 -330.040 -72.000 -327.665 ;
      RECT 72.000 -325.675 78.000 -323.300 ;
      RECT -20.130 -283.910 -13.005 -283.610 ;
      RECT -1.950 -279.580 -1.330 -274.690 ;
      RECT 1.330 -279.580 1.950 -274.690 ;
      RECT -1.950 -263.120 -1.330 -252.620 ;
      RECT 1.330 -263.120 1.950 -252.620 ;
      RECT -20.130 -245.720 -13.005 -245.420 ;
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
      RECT 20.435 -405.560 21.435 -404.560 ;
      RECT 4.995 -402.310 6.635 -400.670 ;
      RECT -59.150 -380.010 -57.510 -378.370 ;
      RECT 57.510 -380.010 59.150 -378.370 ;
      RECT -66.100 -376.870 -28.900 -339.670 ;
      RECT 28.900 -376.870 66.100 -339.670 ;
      RECT -78.500 -363.270 -66.100 -353.270 ;
      RECT 66.100 -363.270 78.500 -353.270 ;
      RECT -78.000 -330.040 -72.000 -327.665 ;
      RECT 72.000 -325.675 78.000 -323.300 ;
      RECT -14.500 -283.110 -2.550 -246.220 ;
      RECT 2.550 -283.110 14.500 -246.220 ;
      RECT -1.950 -279.580 -1.330 -274.690 ;
      RECT 1.330 -279.580 1.950 -274.690 ;
      RECT -78.500 -269.665 -14.500 -259.665 ;
      RECT 14.500 -269.665 78.500 -259.665 ;
      RECT -1.950 -263.120 -1.330 -252.620 ;
      RECT 1.330 -263.120 1.950 -252.620 ;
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
      RECT 4.675 -402.630 19.505 -400.350 ;
      RECT -59.470 -380.330 -57.190 -378.050 ;
      RECT 57.190 -380.330 59.470 -378.050 ;
      RECT -59.150 -378.050 -57.510 -375.910 ;
      RECT 57.510 -378.050 59.150 -375.910 ;
      RECT -65.140 -375.910 -29.860 -340.630 ;
      RECT 29.860 -375.910 65.140 -340.630 ;
      RECT -79.000 -363.690 -71.000 -192.775 ;
      RECT 71.000 -363.690 79.000 -192.775 ;
      RECT -13.565 -282.175 -3.485 -272.095 ;
      RECT 3.485 -282.175 13.565 -272.095 ;
      RECT -3.485 -280.090 -0.820 -274.180 ;
      RECT 0.820 -280.090 3.485 -274.180 ;
      RECT -13.565 -268.585 -3.485 -247.155 ;
      RECT 3.485 -268.585 13.565 -247.155 ;
      RECT -3.485 -263.630 -0.820 -252.110 ;
      RECT 0.820 -263.630 3.485 -252.110 ;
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
