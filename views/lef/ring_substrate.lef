VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_substrate
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ring_substrate 0 0 ;
  SIZE 41.260 BY 31.260 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 41.230 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 30.630 ;
      RECT 40.630 0.630 41.230 31.230 ;
      RECT 0.030 30.630 40.630 31.230 ;
  END
END ring_substrate

END LIBRARY
