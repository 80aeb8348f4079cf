VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pair_nmos 0 0 ;
  SIZE 20.900 BY 10.000 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.630 1.630 19.270 3.965 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.630 6.035 19.270 8.370 ;
    END
  END OUTN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.030 4.265 20.870 5.730 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 20.870 0.630 ;
      RECT 0.030 0.630 0.630 9.370 ;
      RECT 20.270 0.630 20.870 9.970 ;
      RECT 3.435 1.630 17.465 2.230 ;
      RECT 1.675 2.500 1.885 7.820 ;
      RECT 2.185 2.500 2.395 7.500 ;
      RECT 2.695 2.500 2.905 7.500 ;
      RECT 3.205 2.500 3.415 7.500 ;
      RECT 3.715 2.500 3.925 7.500 ;
      RECT 4.225 2.500 4.435 7.500 ;
      RECT 4.735 2.500 4.945 7.500 ;
      RECT 5.245 2.500 5.455 7.500 ;
      RECT 5.755 2.500 5.965 7.500 ;
      RECT 6.265 2.500 6.475 7.500 ;
      RECT 6.775 2.500 6.985 7.500 ;
      RECT 7.285 2.500 7.495 7.500 ;
      RECT 7.795 2.500 8.005 7.500 ;
      RECT 8.305 2.500 8.515 7.500 ;
      RECT 8.815 2.500 9.025 7.500 ;
      RECT 9.325 2.500 9.535 7.500 ;
      RECT 9.835 2.500 10.045 7.500 ;
      RECT 10.345 2.500 10.555 7.500 ;
      RECT 10.855 2.500 11.065 7.500 ;
      RECT 11.365 2.500 11.575 7.500 ;
      RECT 11.875 2.500 12.085 7.500 ;
      RECT 12.385 2.500 12.595 7.500 ;
      RECT 12.895 2.500 13.105 7.500 ;
      RECT 13.405 2.500 13.615 7.500 ;
      RECT 13.915 2.500 14.125 7.500 ;
      RECT 14.425 2.500 14.635 7.500 ;
      RECT 14.935 2.500 15.145 7.500 ;
      RECT 15.445 2.500 15.655 7.500 ;
      RECT 15.955 2.500 16.165 7.500 ;
      RECT 16.465 2.500 16.675 7.500 ;
      RECT 16.975 2.500 17.185 7.500 ;
      RECT 17.485 2.500 17.695 7.500 ;
      RECT 17.995 2.500 18.205 7.500 ;
      RECT 18.505 2.500 18.715 7.500 ;
      RECT 19.015 2.500 19.225 7.820 ;
      RECT 2.415 7.770 18.485 8.370 ;
      RECT 1.675 7.820 2.165 7.980 ;
      RECT 18.735 7.820 19.225 7.980 ;
      RECT 0.030 9.370 20.270 9.970 ;
  END
END pair_nmos

END LIBRARY
