VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_inv_x4 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.450 1.690 2.390 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.440 1.170 1.350 ;
        RECT 0.615 1.350 2.670 1.510 ;
        RECT 0.615 1.510 1.170 4.600 ;
        RECT 2.670 0.440 3.225 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.840 5.260 ;
        RECT 0.180 2.410 0.340 4.820 ;
        RECT 1.840 2.410 2.000 4.820 ;
        RECT 3.500 2.410 3.660 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.180 0.220 0.340 1.170 ;
        RECT 1.840 0.220 2.000 1.170 ;
        RECT 3.500 0.220 3.660 1.170 ;
    END
  END VSS
END tehvrow_inv_x4

END LIBRARY
