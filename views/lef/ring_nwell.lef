VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_nwell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ring_nwell 0 0 ;
  SIZE 41.680 BY 31.680 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 41.440 0.840 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.840 0.840 30.840 ;
      RECT 40.840 0.840 41.440 31.440 ;
      RECT 0.240 30.840 40.840 31.440 ;
  END
END ring_nwell

END LIBRARY
