VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_pmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pair_pmos 0 0 ;
  SIZE 45.800 BY 10.420 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.840 2.680 43.960 4.215 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.840 6.205 43.960 7.740 ;
    END
  END OUTN
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 4.455 45.560 5.965 ;
    END
  END TAIL
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.625 7.980 43.175 8.580 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.645 1.840 42.155 2.440 ;
    END
  END GN
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.240 45.560 0.840 ;
      RECT 0.240 0.840 0.840 9.580 ;
      RECT 44.960 0.840 45.560 10.180 ;
      RECT 3.645 1.840 42.155 2.440 ;
      RECT 1.885 2.660 2.095 8.030 ;
      RECT 2.395 2.660 2.605 7.760 ;
      RECT 2.905 2.660 3.115 7.760 ;
      RECT 3.415 2.660 3.625 7.760 ;
      RECT 3.925 2.660 4.135 7.760 ;
      RECT 4.435 2.660 4.645 7.760 ;
      RECT 4.945 2.660 5.155 7.760 ;
      RECT 5.455 2.660 5.665 7.760 ;
      RECT 5.965 2.660 6.175 7.760 ;
      RECT 6.475 2.660 6.685 7.760 ;
      RECT 6.985 2.660 7.195 7.760 ;
      RECT 7.495 2.660 7.705 7.760 ;
      RECT 8.005 2.660 8.215 7.760 ;
      RECT 8.515 2.660 8.725 7.760 ;
      RECT 9.025 2.660 9.235 7.760 ;
      RECT 9.535 2.660 9.745 7.760 ;
      RECT 10.045 2.660 10.255 7.760 ;
      RECT 10.555 2.660 10.765 7.760 ;
      RECT 11.065 2.660 11.275 7.760 ;
      RECT 11.575 2.660 11.785 7.760 ;
      RECT 12.085 2.660 12.295 7.760 ;
      RECT 12.595 2.660 12.805 7.760 ;
      RECT 13.105 2.660 13.315 7.760 ;
      RECT 13.615 2.660 13.825 7.760 ;
      RECT 14.125 2.660 14.335 7.760 ;
      RECT 14.635 2.660 14.845 7.760 ;
      RECT 15.145 2.660 15.355 7.760 ;
      RECT 15.655 2.660 15.865 7.760 ;
      RECT 16.165 2.660 16.375 7.760 ;
      RECT 16.675 2.660 16.885 7.760 ;
      RECT 17.185 2.660 17.395 7.760 ;
      RECT 17.695 2.660 17.905 7.760 ;
      RECT 18.205 2.660 18.415 7.760 ;
      RECT 18.715 2.660 18.925 7.760 ;
      RECT 19.225 2.660 19.435 7.760 ;
      RECT 19.735 2.660 19.945 7.760 ;
      RECT 20.245 2.660 20.455 7.760 ;
      RECT 20.755 2.660 20.965 7.760 ;
      RECT 21.265 2.660 21.475 7.760 ;
      RECT 21.775 2.660 21.985 7.760 ;
      RECT 22.285 2.660 22.495 7.760 ;
      RECT 22.795 2.660 23.005 7.760 ;
      RECT 23.305 2.660 23.515 7.760 ;
      RECT 23.815 2.660 24.025 7.760 ;
      RECT 24.325 2.660 24.535 7.760 ;
      RECT 24.835 2.660 25.045 7.760 ;
      RECT 25.345 2.660 25.555 7.760 ;
      RECT 25.855 2.660 26.065 7.760 ;
      RECT 26.365 2.660 26.575 7.760 ;
      RECT 26.875 2.660 27.085 7.760 ;
      RECT 27.385 2.660 27.595 7.760 ;
      RECT 27.895 2.660 28.105 7.760 ;
      RECT 28.405 2.660 28.615 7.760 ;
      RECT 28.915 2.660 29.125 7.760 ;
      RECT 29.425 2.660 29.635 7.760 ;
      RECT 29.935 2.660 30.145 7.760 ;
      RECT 30.445 2.660 30.655 7.760 ;
      RECT 30.955 2.660 31.165 7.760 ;
      RECT 31.465 2.660 31.675 7.760 ;
      RECT 31.975 2.660 32.185 7.760 ;
      RECT 32.485 2.660 32.695 7.760 ;
      RECT 32.995 2.660 33.205 7.760 ;
      RECT 33.505 2.660 33.715 7.760 ;
      RECT 34.015 2.660 34.225 7.760 ;
      RECT 34.525 2.660 34.735 7.760 ;
      RECT 35.035 2.660 35.245 7.760 ;
      RECT 35.545 2.660 35.755 7.760 ;
      RECT 36.055 2.660 36.265 7.760 ;
      RECT 36.565 2.660 36.775 7.760 ;
      RECT 37.075 2.660 37.285 7.760 ;
      RECT 37.585 2.660 37.795 7.760 ;
      RECT 38.095 2.660 38.305 7.760 ;
      RECT 38.605 2.660 38.815 7.760 ;
      RECT 39.115 2.660 39.325 7.760 ;
      RECT 39.625 2.660 39.835 7.760 ;
      RECT 40.135 2.660 40.345 7.760 ;
      RECT 40.645 2.660 40.855 7.760 ;
      RECT 41.155 2.660 41.365 7.760 ;
      RECT 41.665 2.660 41.875 7.760 ;
      RECT 42.175 2.660 42.385 7.760 ;
      RECT 42.685 2.660 42.895 7.760 ;
      RECT 43.195 2.660 43.405 7.760 ;
      RECT 43.705 2.660 43.915 8.030 ;
      RECT 2.625 7.980 43.175 8.580 ;
      RECT 1.885 8.030 2.375 8.190 ;
      RECT 43.425 8.030 43.915 8.190 ;
      RECT 0.240 9.580 44.960 10.180 ;
  END
END pair_pmos

END LIBRARY
