VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pair_nmos 0 0 ;
  SIZE 16.820 BY 10.000 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.630 1.630 15.190 4.005 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.630 5.995 15.190 8.370 ;
    END
  END OUTN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.030 4.245 16.790 5.755 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 16.790 0.630 ;
      RECT 0.030 0.630 0.630 9.370 ;
      RECT 16.190 0.630 16.790 9.970 ;
      RECT 3.435 1.630 13.385 2.230 ;
      RECT 1.675 2.450 1.885 7.820 ;
      RECT 2.185 2.450 2.395 7.550 ;
      RECT 2.695 2.450 2.905 7.550 ;
      RECT 3.205 2.450 3.415 7.550 ;
      RECT 3.715 2.450 3.925 7.550 ;
      RECT 4.225 2.450 4.435 7.550 ;
      RECT 4.735 2.450 4.945 7.550 ;
      RECT 5.245 2.450 5.455 7.550 ;
      RECT 5.755 2.450 5.965 7.550 ;
      RECT 6.265 2.450 6.475 7.550 ;
      RECT 6.775 2.450 6.985 7.550 ;
      RECT 7.285 2.450 7.495 7.550 ;
      RECT 7.795 2.450 8.005 7.550 ;
      RECT 8.305 2.450 8.515 7.550 ;
      RECT 8.815 2.450 9.025 7.550 ;
      RECT 9.325 2.450 9.535 7.550 ;
      RECT 9.835 2.450 10.045 7.550 ;
      RECT 10.345 2.450 10.555 7.550 ;
      RECT 10.855 2.450 11.065 7.550 ;
      RECT 11.365 2.450 11.575 7.550 ;
      RECT 11.875 2.450 12.085 7.550 ;
      RECT 12.385 2.450 12.595 7.550 ;
      RECT 12.895 2.450 13.105 7.550 ;
      RECT 13.405 2.450 13.615 7.550 ;
      RECT 13.915 2.450 14.125 7.550 ;
      RECT 14.425 2.450 14.635 7.550 ;
      RECT 14.935 2.450 15.145 7.820 ;
      RECT 2.415 7.770 14.405 8.370 ;
      RECT 1.675 7.820 2.165 7.980 ;
      RECT 14.655 7.820 15.145 7.980 ;
      RECT 0.030 9.370 16.190 9.970 ;
  END
END pair_nmos

END LIBRARY
