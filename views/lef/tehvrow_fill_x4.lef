VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_fill_x4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_fill_x4 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END tehvrow_fill_x4

END LIBRARY
