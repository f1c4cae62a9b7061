VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_fill_x2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_fill_x2 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END tehvrow_fill_x2

END LIBRARY
