VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO simple_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN simple_x1 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 1.800 0.560 2.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 0.600 1.240 4.400 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.240 0.220 0.400 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.240 3.200 0.640 3.600 ;
  END
END simple_x1

END LIBRARY
