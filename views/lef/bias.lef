VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bias 0 0 ;
  SIZE 104.870 BY 38.180 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 50.890 0.000 56.890 10.640 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 103.840 0.000 104.840 2.000 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 102.240 0.000 103.240 2.000 ;
    END
  END EN
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 1.000 12.290 ;
    END
  END IREF
  PIN TAIL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.290 29.140 33.290 38.180 ;
    END
  END TAIL
  PIN RELEASE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.060 37.180 53.860 38.180 ;
    END
  END RELEASE
  OBS
    LAYER Metal1 ;
      RECT 1.800 0.240 98.040 0.840 ;
      RECT 1.845 1.340 2.055 11.340 ;
      RECT 2.725 1.340 2.935 11.640 ;
      RECT 3.605 1.340 3.815 11.340 ;
      RECT 4.485 1.340 4.695 11.640 ;
      RECT 5.365 1.340 5.575 11.340 ;
      RECT 6.245 1.340 6.455 11.640 ;
      RECT 7.125 1.340 7.335 11.340 ;
      RECT 8.005 1.340 8.215 11.640 ;
      RECT 8.885 1.340 9.095 11.340 ;
      RECT 9.785 1.340 9.995 11.340 ;
      RECT 10.665 1.340 10.875 11.340 ;
      RECT 11.545 1.340 11.755 11.340 ;
      RECT 12.425 1.340 12.635 11.340 ;
      RECT 13.305 1.340 13.515 11.340 ;
      RECT 14.185 1.340 14.395 11.340 ;
      RECT 15.065 1.340 15.275 11.340 ;
      RECT 15.945 1.340 16.155 11.340 ;
      RECT 16.825 1.340 17.035 11.340 ;
      RECT 17.705 1.340 17.915 11.340 ;
      RECT 18.585 1.340 18.795 11.340 ;
      RECT 19.465 1.340 19.675 11.340 ;
      RECT 20.345 1.340 20.555 11.340 ;
      RECT 21.225 1.340 21.435 11.340 ;
      RECT 22.105 1.340 22.315 11.340 ;
      RECT 22.985 1.340 23.195 11.340 ;
      RECT 23.865 1.340 24.075 11.340 ;
      RECT 24.745 1.340 24.955 11.340 ;
      RECT 25.625 1.340 25.835 11.340 ;
      RECT 26.505 1.340 26.715 11.340 ;
      RECT 27.385 1.340 27.595 11.340 ;
      RECT 28.265 1.340 28.475 11.340 ;
      RECT 29.145 1.340 29.355 11.340 ;
      RECT 30.025 1.340 30.235 11.340 ;
      RECT 30.905 1.340 31.115 11.340 ;
      RECT 31.785 1.340 31.995 11.340 ;
      RECT 32.665 1.340 32.875 11.340 ;
      RECT 33.545 1.340 33.755 11.340 ;
      RECT 34.425 1.340 34.635 11.340 ;
      RECT 35.305 1.340 35.515 11.340 ;
      RECT 36.185 1.340 36.395 11.340 ;
      RECT 37.065 1.340 37.275 11.340 ;
      RECT 37.945 1.340 38.155 11.340 ;
      RECT 38.825 1.340 39.035 11.340 ;
      RECT 39.705 1.340 39.915 11.340 ;
      RECT 40.585 1.340 40.795 11.340 ;
      RECT 41.465 1.340 41.675 11.340 ;
      RECT 42.345 1.340 42.555 11.340 ;
      RECT 43.225 1.340 43.435 11.340 ;
      RECT 44.105 1.340 44.315 11.340 ;
      RECT 44.985 1.340 45.195 11.340 ;
      RECT 45.865 1.340 46.075 11.340 ;
      RECT 46.745 1.340 46.955 11.340 ;
      RECT 47.625 1.340 47.835 11.340 ;
      RECT 48.505 1.340 48.715 11.340 ;
      RECT 49.385 1.340 49.595 11.340 ;
      RECT 50.265 1.340 50.475 11.340 ;
      RECT 51.145 1.340 51.355 11.340 ;
      RECT 52.025 1.340 52.235 11.340 ;
      RECT 52.905 1.340 53.115 11.340 ;
      RECT 53.785 1.340 53.995 11.340 ;
      RECT 54.665 1.340 54.875 11.340 ;
      RECT 55.545 1.340 55.755 11.340 ;
      RECT 56.425 1.340 56.635 11.340 ;
      RECT 57.305 1.340 57.515 11.340 ;
      RECT 58.185 1.340 58.395 11.340 ;
      RECT 59.065 1.340 59.275 11.340 ;
      RECT 59.945 1.340 60.155 11.340 ;
      RECT 60.825 1.340 61.035 11.340 ;
      RECT 61.705 1.340 61.915 11.340 ;
      RECT 62.585 1.340 62.795 11.340 ;
      RECT 63.465 1.340 63.675 11.340 ;
      RECT 64.345 1.340 64.555 11.340 ;
      RECT 65.225 1.340 65.435 11.340 ;
      RECT 66.105 1.340 66.315 11.340 ;
      RECT 66.985 1.340 67.195 11.340 ;
      RECT 67.865 1.340 68.075 11.340 ;
      RECT 68.745 1.340 68.955 11.340 ;
      RECT 69.625 1.340 69.835 11.340 ;
      RECT 70.505 1.340 70.715 11.340 ;
      RECT 71.385 1.340 71.595 11.340 ;
      RECT 72.265 1.340 72.475 11.340 ;
      RECT 73.145 1.340 73.355 11.340 ;
      RECT 74.025 1.340 74.235 11.340 ;
      RECT 74.905 1.340 75.115 11.340 ;
      RECT 75.785 1.340 75.995 11.340 ;
      RECT 76.665 1.340 76.875 11.340 ;
      RECT 77.545 1.340 77.755 11.340 ;
      RECT 78.425 1.340 78.635 11.340 ;
      RECT 79.305 1.340 79.515 11.340 ;
      RECT 80.185 1.340 80.395 11.340 ;
      RECT 81.065 1.340 81.275 11.340 ;
      RECT 81.945 1.340 82.155 11.340 ;
      RECT 82.825 1.340 83.035 11.340 ;
      RECT 83.705 1.340 83.915 11.340 ;
      RECT 84.585 1.340 84.795 11.340 ;
      RECT 85.465 1.340 85.675 11.340 ;
      RECT 86.345 1.340 86.555 11.340 ;
      RECT 87.225 1.340 87.435 11.340 ;
      RECT 88.105 1.340 88.315 11.340 ;
      RECT 88.985 1.340 89.195 11.340 ;
      RECT 89.865 1.340 90.075 11.340 ;
      RECT 90.745 1.340 90.955 11.340 ;
      RECT 91.625 1.340 91.835 11.340 ;
      RECT 92.505 1.340 92.715 11.340 ;
      RECT 93.385 1.340 93.595 11.340 ;
      RECT 94.265 1.340 94.475 11.340 ;
      RECT 95.145 1.340 95.355 11.340 ;
      RECT 96.025 1.340 96.235 11.340 ;
      RECT 96.905 1.340 97.115 11.340 ;
      RECT 97.785 1.340 97.995 11.340 ;
      RECT 98.640 1.340 101.640 22.240 ;
      RECT 0.000 11.290 1.000 11.640 ;
      RECT 0.000 11.640 1.000 12.290 ;
      RECT 1.000 11.640 97.700 11.940 ;
      RECT 9.785 12.240 9.995 22.240 ;
      RECT 10.665 12.240 10.875 22.240 ;
      RECT 11.545 12.240 11.755 22.240 ;
      RECT 12.425 12.240 12.635 22.240 ;
      RECT 13.305 12.240 13.515 22.240 ;
      RECT 14.185 12.240 14.395 22.240 ;
      RECT 15.065 12.240 15.275 22.240 ;
      RECT 15.945 12.240 16.155 22.240 ;
      RECT 16.825 12.240 17.035 22.240 ;
      RECT 17.705 12.240 17.915 22.240 ;
      RECT 18.585 12.240 18.795 22.240 ;
      RECT 19.465 12.240 19.675 22.240 ;
      RECT 20.345 12.240 20.555 22.240 ;
      RECT 21.225 12.240 21.435 22.240 ;
      RECT 22.105 12.240 22.315 22.240 ;
      RECT 22.985 12.240 23.195 22.240 ;
      RECT 23.865 12.240 24.075 22.240 ;
      RECT 24.745 12.240 24.955 22.240 ;
      RECT 25.625 12.240 25.835 22.240 ;
      RECT 26.505 12.240 26.715 22.240 ;
      RECT 27.385 12.240 27.595 22.240 ;
      RECT 28.265 12.240 28.475 22.240 ;
      RECT 29.145 12.240 29.355 22.240 ;
      RECT 30.025 12.240 30.235 22.240 ;
      RECT 30.905 12.240 31.115 22.240 ;
      RECT 31.785 12.240 31.995 22.240 ;
      RECT 32.665 12.240 32.875 22.240 ;
      RECT 33.545 12.240 33.755 22.240 ;
      RECT 34.425 12.240 34.635 22.240 ;
      RECT 35.305 12.240 35.515 22.240 ;
      RECT 36.185 12.240 36.395 22.240 ;
      RECT 37.065 12.240 37.275 22.240 ;
      RECT 37.945 12.240 38.155 22.240 ;
      RECT 38.825 12.240 39.035 22.240 ;
      RECT 39.705 12.240 39.915 22.240 ;
      RECT 40.585 12.240 40.795 22.240 ;
      RECT 41.465 12.240 41.675 22.240 ;
      RECT 42.345 12.240 42.555 22.240 ;
      RECT 43.225 12.240 43.435 22.240 ;
      RECT 44.105 12.240 44.315 22.240 ;
      RECT 44.985 12.240 45.195 22.240 ;
      RECT 45.865 12.240 46.075 22.240 ;
      RECT 46.745 12.240 46.955 22.240 ;
      RECT 47.625 12.240 47.835 22.240 ;
      RECT 48.505 12.240 48.715 22.240 ;
      RECT 49.385 12.240 49.595 22.240 ;
      RECT 50.265 12.240 50.475 22.240 ;
      RECT 51.145 12.240 51.355 22.240 ;
      RECT 52.025 12.240 52.235 22.240 ;
      RECT 52.905 12.240 53.115 22.240 ;
      RECT 53.785 12.240 53.995 22.240 ;
      RECT 54.665 12.240 54.875 22.240 ;
      RECT 55.545 12.240 55.755 22.240 ;
      RECT 56.425 12.240 56.635 22.240 ;
      RECT 57.305 12.240 57.515 22.240 ;
      RECT 58.185 12.240 58.395 22.240 ;
      RECT 59.065 12.240 59.275 22.240 ;
      RECT 59.945 12.240 60.155 22.240 ;
      RECT 60.825 12.240 61.035 22.240 ;
      RECT 61.705 12.240 61.915 22.240 ;
      RECT 62.585 12.240 62.795 22.240 ;
      RECT 63.465 12.240 63.675 22.240 ;
      RECT 64.345 12.240 64.555 22.240 ;
      RECT 65.225 12.240 65.435 22.240 ;
      RECT 66.105 12.240 66.315 22.240 ;
      RECT 66.985 12.240 67.195 22.240 ;
      RECT 67.865 12.240 68.075 22.240 ;
      RECT 68.745 12.240 68.955 22.240 ;
      RECT 69.625 12.240 69.835 22.240 ;
      RECT 70.505 12.240 70.715 22.240 ;
      RECT 71.385 12.240 71.595 22.240 ;
      RECT 72.265 12.240 72.475 22.240 ;
      RECT 73.145 12.240 73.355 22.240 ;
      RECT 74.025 12.240 74.235 22.240 ;
      RECT 74.905 12.240 75.115 22.240 ;
      RECT 75.785 12.240 75.995 22.240 ;
      RECT 76.665 12.240 76.875 22.240 ;
      RECT 77.545 12.240 77.755 22.240 ;
      RECT 78.425 12.240 78.635 22.240 ;
      RECT 79.305 12.240 79.515 22.240 ;
      RECT 80.185 12.240 80.395 22.240 ;
      RECT 81.065 12.240 81.275 22.240 ;
      RECT 81.945 12.240 82.155 22.240 ;
      RECT 82.825 12.240 83.035 22.240 ;
      RECT 83.705 12.240 83.915 22.240 ;
      RECT 84.585 12.240 84.795 22.240 ;
      RECT 85.465 12.240 85.675 22.240 ;
      RECT 86.345 12.240 86.555 22.240 ;
      RECT 87.225 12.240 87.435 22.240 ;
      RECT 88.105 12.240 88.315 22.240 ;
      RECT 88.985 12.240 89.195 22.240 ;
      RECT 89.865 12.240 90.075 22.240 ;
      RECT 90.745 12.240 90.955 22.240 ;
      RECT 91.625 12.240 91.835 22.240 ;
      RECT 92.505 12.240 92.715 22.240 ;
      RECT 93.385 12.240 93.595 22.240 ;
      RECT 94.265 12.240 94.475 22.240 ;
      RECT 95.145 12.240 95.355 22.240 ;
      RECT 96.025 12.240 96.235 22.240 ;
      RECT 96.905 12.240 97.115 22.240 ;
      RECT 97.785 12.240 97.995 22.240 ;
      RECT 2.300 17.940 5.300 22.740 ;
      RECT 1.800 22.740 98.040 23.340 ;
      RECT 52.845 23.340 53.055 27.840 ;
      RECT 55.845 23.340 56.055 27.840 ;
      RECT 9.785 23.840 9.995 33.840 ;
      RECT 10.295 23.840 10.505 33.840 ;
      RECT 10.805 23.840 11.015 33.840 ;
      RECT 11.315 23.840 11.525 33.840 ;
      RECT 11.825 23.840 12.035 33.840 ;
      RECT 12.335 23.840 12.545 33.840 ;
      RECT 12.845 23.840 13.055 33.840 ;
      RECT 13.355 23.840 13.565 33.840 ;
      RECT 13.865 23.840 14.075 33.840 ;
      RECT 14.375 23.840 14.585 33.840 ;
      RECT 14.885 23.840 15.095 33.840 ;
      RECT 15.395 23.840 15.605 33.840 ;
      RECT 15.905 23.840 16.115 33.840 ;
      RECT 16.415 23.840 16.625 33.840 ;
      RECT 16.925 23.840 17.135 33.840 ;
      RECT 17.435 23.840 17.645 33.840 ;
      RECT 17.945 23.840 18.155 33.840 ;
      RECT 18.455 23.840 18.665 33.840 ;
      RECT 18.965 23.840 19.175 33.840 ;
      RECT 19.475 23.840 19.685 33.840 ;
      RECT 19.985 23.840 20.195 33.840 ;
      RECT 20.495 23.840 20.705 33.840 ;
      RECT 21.005 23.840 21.215 33.840 ;
      RECT 21.515 23.840 21.725 33.840 ;
      RECT 22.025 23.840 22.235 33.840 ;
      RECT 22.535 23.840 22.745 33.840 ;
      RECT 23.045 23.840 23.255 33.840 ;
      RECT 23.555 23.840 23.765 33.840 ;
      RECT 24.065 23.840 24.275 33.840 ;
      RECT 24.575 23.840 24.785 33.840 ;
      RECT 25.085 23.840 25.295 33.840 ;
      RECT 25.595 23.840 25.805 33.840 ;
      RECT 26.105 23.840 26.315 33.840 ;
      RECT 26.615 23.840 26.825 33.840 ;
      RECT 27.125 23.840 27.335 33.840 ;
      RECT 27.635 23.840 27.845 33.840 ;
      RECT 28.145 23.840 28.355 33.840 ;
      RECT 28.655 23.840 28.865 33.840 ;
      RECT 29.165 23.840 29.375 33.840 ;
      RECT 29.675 23.840 29.885 33.840 ;
      RECT 30.185 23.840 30.395 33.840 ;
      RECT 30.695 23.840 30.905 33.840 ;
      RECT 31.205 23.840 31.415 33.840 ;
      RECT 31.715 23.840 31.925 33.840 ;
      RECT 32.225 23.840 32.435 33.840 ;
      RECT 32.735 23.840 32.945 33.840 ;
      RECT 33.245 23.840 33.455 33.840 ;
      RECT 33.755 23.840 33.965 33.840 ;
      RECT 34.265 23.840 34.475 33.840 ;
      RECT 34.775 23.840 34.985 33.840 ;
      RECT 35.285 23.840 35.495 33.840 ;
      RECT 35.795 23.840 36.005 33.840 ;
      RECT 36.305 23.840 36.515 33.840 ;
      RECT 36.815 23.840 37.025 33.840 ;
      RECT 37.325 23.840 37.535 33.840 ;
      RECT 37.835 23.840 38.045 33.840 ;
      RECT 38.345 23.840 38.555 33.840 ;
      RECT 38.855 23.840 39.065 33.840 ;
      RECT 39.365 23.840 39.575 33.840 ;
      RECT 39.875 23.840 40.085 33.840 ;
      RECT 40.385 23.840 40.595 33.840 ;
      RECT 40.895 23.840 41.105 33.840 ;
      RECT 41.405 23.840 41.615 33.840 ;
      RECT 41.915 23.840 42.125 33.840 ;
      RECT 42.425 23.840 42.635 33.840 ;
      RECT 42.935 23.840 43.145 33.840 ;
      RECT 43.445 23.840 43.655 33.840 ;
      RECT 43.955 23.840 44.165 33.840 ;
      RECT 44.465 23.840 44.675 33.840 ;
      RECT 44.975 23.840 45.185 33.840 ;
      RECT 45.485 23.840 45.695 33.840 ;
      RECT 45.995 23.840 46.205 33.840 ;
      RECT 46.505 23.840 46.715 33.840 ;
      RECT 47.015 23.840 47.225 33.840 ;
      RECT 47.525 23.840 47.735 33.840 ;
      RECT 48.035 23.840 48.245 33.840 ;
      RECT 48.545 23.840 48.755 33.840 ;
      RECT 49.055 23.840 49.265 33.840 ;
      RECT 49.565 23.840 49.775 33.840 ;
      RECT 50.075 23.840 50.285 33.840 ;
      RECT 50.585 23.840 50.795 33.840 ;
      RECT 56.355 23.840 56.565 27.840 ;
      RECT 53.355 25.840 53.565 27.840 ;
      RECT 53.075 28.160 53.335 29.220 ;
      RECT 56.075 28.160 56.335 29.220 ;
      RECT 53.335 28.540 54.450 28.840 ;
      RECT 56.335 28.540 103.240 28.840 ;
      RECT 52.845 29.540 53.055 32.240 ;
      RECT 53.355 29.540 53.565 30.540 ;
      RECT 55.845 29.540 56.055 32.240 ;
      RECT 56.355 29.540 56.565 31.540 ;
      RECT 72.870 32.040 73.870 33.040 ;
      RECT 52.500 32.240 72.870 32.840 ;
      RECT 73.870 32.240 104.840 32.840 ;
      RECT 10.080 34.140 56.565 34.440 ;
      RECT 56.310 35.460 56.610 35.920 ;
      RECT 56.330 37.500 56.630 37.960 ;
    LAYER Metal2 ;
      RECT 102.240 0.000 103.240 28.840 ;
      RECT 103.840 0.000 104.840 32.840 ;
      RECT 50.890 0.190 56.890 0.890 ;
      RECT 9.740 1.340 101.640 6.040 ;
      RECT 1.800 6.640 9.140 22.240 ;
      RECT 9.140 6.640 98.040 16.940 ;
      RECT 0.000 11.290 1.000 12.290 ;
      RECT 9.740 17.540 101.640 22.240 ;
      RECT 9.740 22.240 50.840 28.540 ;
      RECT 56.355 23.840 56.565 35.970 ;
      RECT 53.355 25.840 53.565 37.180 ;
      RECT 54.150 28.540 54.450 37.500 ;
      RECT 9.740 29.140 50.840 33.840 ;
      RECT 72.870 32.040 73.870 33.040 ;
      RECT 57.430 35.290 59.070 37.500 ;
      RECT 53.060 37.180 53.860 38.180 ;
      RECT 54.150 37.500 59.070 37.960 ;
    LAYER Metal3 ;
      RECT 72.870 32.040 73.870 33.040 ;
      RECT 57.430 35.290 59.070 36.930 ;
    LAYER Metal4 ;
      RECT 72.870 32.040 73.870 33.040 ;
      RECT 57.430 35.290 59.070 36.930 ;
    LAYER Metal5 ;
      RECT 59.670 24.980 72.870 38.180 ;
      RECT 72.870 32.040 73.870 33.040 ;
      RECT 57.430 35.290 59.070 36.930 ;
    LAYER TopMetal1 ;
      RECT 60.600 25.910 71.940 34.970 ;
      RECT 57.110 34.970 71.940 37.250 ;
  END
END bias

END LIBRARY
