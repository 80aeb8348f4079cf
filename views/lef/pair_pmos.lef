VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_pmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN pair_pmos 0 0 ;
  SIZE 21.320 BY 15.420 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.840 1.840 19.480 5.840 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.840 9.580 19.480 13.580 ;
    END
  END OUTN
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 6.140 21.080 9.270 ;
    END
  END TAIL
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.240 21.080 0.840 ;
      RECT 0.240 0.840 0.840 14.580 ;
      RECT 20.480 0.840 21.080 15.180 ;
      RECT 3.645 1.840 17.675 2.440 ;
      RECT 1.885 2.710 2.095 13.030 ;
      RECT 2.395 2.710 2.605 12.710 ;
      RECT 2.905 2.710 3.115 12.710 ;
      RECT 3.415 2.710 3.625 12.710 ;
      RECT 3.925 2.710 4.135 12.710 ;
      RECT 4.435 2.710 4.645 12.710 ;
      RECT 4.945 2.710 5.155 12.710 ;
      RECT 5.455 2.710 5.665 12.710 ;
      RECT 5.965 2.710 6.175 12.710 ;
      RECT 6.475 2.710 6.685 12.710 ;
      RECT 6.985 2.710 7.195 12.710 ;
      RECT 7.495 2.710 7.705 12.710 ;
      RECT 8.005 2.710 8.215 12.710 ;
      RECT 8.515 2.710 8.725 12.710 ;
      RECT 9.025 2.710 9.235 12.710 ;
      RECT 9.535 2.710 9.745 12.710 ;
      RECT 10.045 2.710 10.255 12.710 ;
      RECT 10.555 2.710 10.765 12.710 ;
      RECT 11.065 2.710 11.275 12.710 ;
      RECT 11.575 2.710 11.785 12.710 ;
      RECT 12.085 2.710 12.295 12.710 ;
      RECT 12.595 2.710 12.805 12.710 ;
      RECT 13.105 2.710 13.315 12.710 ;
      RECT 13.615 2.710 13.825 12.710 ;
      RECT 14.125 2.710 14.335 12.710 ;
      RECT 14.635 2.710 14.845 12.710 ;
      RECT 15.145 2.710 15.355 12.710 ;
      RECT 15.655 2.710 15.865 12.710 ;
      RECT 16.165 2.710 16.375 12.710 ;
      RECT 16.675 2.710 16.885 12.710 ;
      RECT 17.185 2.710 17.395 12.710 ;
      RECT 17.695 2.710 17.905 12.710 ;
      RECT 18.205 2.710 18.415 12.710 ;
      RECT 18.715 2.710 18.925 12.710 ;
      RECT 19.225 2.710 19.435 13.030 ;
      RECT 2.625 12.980 18.695 13.580 ;
      RECT 1.885 13.030 2.375 13.190 ;
      RECT 18.945 13.030 19.435 13.190 ;
      RECT 0.240 14.580 20.480 15.180 ;
  END
END pair_pmos

END LIBRARY
