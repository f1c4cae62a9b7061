VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_inv_x2 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.730 1.690 1.670 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.440 0.450 1.350 ;
        RECT 0.135 1.350 1.950 1.510 ;
        RECT 0.135 1.510 0.450 4.600 ;
        RECT 1.950 0.440 2.265 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.400 5.260 ;
        RECT 1.120 2.410 1.280 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 1.120 0.220 1.280 1.170 ;
    END
  END VSS
END tehvrow_inv_x2

END LIBRARY
