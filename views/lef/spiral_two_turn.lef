VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spiral_two_turn
  CLASS BLOCK ;
  ORIGIN 93.630 93.630 ;
  FOREIGN spiral_two_turn 0 0 ;
  SIZE 187.260 BY 187.260 ;
  SYMMETRY X Y ;
  PIN LA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT -6.500 -89.000 -1.500 -88.000 ;
    END
  END LA
  PIN LB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 -89.000 6.500 -88.000 ;
    END
  END LB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -93.600 -93.600 93.600 -93.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -93.600 -93.000 -93.000 93.000 ;
      RECT 93.000 -93.000 93.600 93.600 ;
      RECT -93.600 93.000 93.000 93.600 ;
    LAYER TopMetal1 ;
      POLYGON -13.000 60.000 -13.000 65.000 2.040 65.000 -2.960 60.000 ;
      POLYGON -5.040 65.000 -2.040 68.000 5.040 68.000 2.040 65.000 ;
      POLYGON -2.040 68.000 2.960 73.000 13.000 73.000 13.000 68.000 ;
    LAYER TopMetal2 ;
      RECT -6.500 -88.000 -1.500 -68.000 ;
      RECT 1.500 -88.000 6.500 -68.000 ;
      POLYGON -30.250 -73.000 -35.250 -68.000 -6.500 -68.000 -6.500 -73.000 ;
      POLYGON 6.500 -73.000 6.500 -68.000 35.250 -68.000 30.250 -73.000 ;
      POLYGON -35.250 -68.000 -68.000 -35.250 -68.000 -28.175 -28.175 -68.000 ;
      POLYGON 28.175 -68.000 68.000 -28.175 73.000 -28.175 73.000 -30.250 35.250 -68.000 ;
      POLYGON -26.930 -65.000 -31.930 -60.000 31.930 -60.000 26.930 -65.000 ;
      POLYGON -31.930 -60.000 -60.000 -31.930 -60.000 -24.855 -24.855 -60.000 ;
      POLYGON 24.855 -60.000 60.000 -24.855 65.000 -24.855 65.000 -26.930 31.930 -60.000 ;
      POLYGON -68.000 -35.250 -73.000 -30.250 -73.000 28.175 -68.000 28.175 ;
      POLYGON -60.000 -31.930 -65.000 -26.930 -65.000 24.855 -60.000 24.855 ;
      POLYGON 68.000 -28.175 68.000 35.250 73.000 30.250 73.000 -28.175 ;
      POLYGON 60.000 -24.855 60.000 31.930 65.000 26.930 65.000 -24.855 ;
      POLYGON -65.000 24.855 -65.000 26.930 -31.930 60.000 -24.855 60.000 -60.000 24.855 ;
      POLYGON 60.000 24.855 24.855 60.000 31.930 60.000 60.000 31.930 ;
      POLYGON -73.000 28.175 -73.000 30.250 -35.250 68.000 -28.175 68.000 -68.000 28.175 ;
      POLYGON 68.000 28.175 28.175 68.000 35.250 68.000 68.000 35.250 ;
      POLYGON -31.930 60.000 -26.930 65.000 -8.000 65.000 -8.000 60.000 ;
      POLYGON 2.960 60.000 -5.040 68.000 -5.040 73.000 -2.960 73.000 5.040 65.000 5.040 60.000 ;
      POLYGON 5.040 60.000 5.040 65.000 26.930 65.000 31.930 60.000 ;
      POLYGON -35.250 68.000 -30.250 73.000 -5.040 73.000 -5.040 68.000 ;
      POLYGON 8.000 68.000 8.000 73.000 30.250 73.000 35.250 68.000 ;
  END
END spiral_two_turn

END LIBRARY
