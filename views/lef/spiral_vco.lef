VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spiral_vco
  CLASS BLOCK ;
  ORIGIN 151.630 151.630 ;
  FOREIGN spiral_vco 0 0 ;
  SIZE 303.260 BY 303.260 ;
  SYMMETRY X Y ;
  PIN LA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT -14.500 -147.000 -2.500 -146.000 ;
    END
  END LA
  PIN LB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 2.500 -147.000 14.500 -146.000 ;
    END
  END LB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -151.600 -151.600 151.600 -151.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -151.600 -151.000 -151.000 151.000 ;
      RECT 151.000 -151.000 151.600 151.600 ;
      RECT -151.600 151.000 151.000 151.600 ;
    LAYER TopMetal1 ;
      POLYGON 6.010 -114.000 -5.990 -102.000 29.000 -102.000 29.000 -114.000 ;
      POLYGON -5.990 -102.000 -10.990 -97.000 5.990 -97.000 10.990 -102.000 ;
      POLYGON -29.000 -97.000 -29.000 -85.000 -6.010 -85.000 5.990 -97.000 ;
      POLYGON -29.000 102.000 -29.000 114.000 5.990 114.000 -6.010 102.000 ;
      POLYGON -10.990 114.000 -5.990 119.000 10.990 119.000 5.990 114.000 ;
      POLYGON -5.990 119.000 6.010 131.000 29.000 131.000 29.000 119.000 ;
    LAYER TopMetal2 ;
      RECT -14.500 -146.000 -2.500 -119.000 ;
      RECT 2.500 -146.000 14.500 -119.000 ;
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
END spiral_vco

END LIBRARY
