VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_inv_x8 0 0 ;
  SIZE 7.200 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.130 1.690 4.070 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.030 0.440 1.305 1.350 ;
        RECT 1.030 1.350 5.895 1.510 ;
        RECT 1.030 1.510 1.305 4.600 ;
        RECT 2.535 0.440 2.850 1.350 ;
        RECT 2.535 1.510 2.850 4.600 ;
        RECT 4.350 0.440 4.665 1.350 ;
        RECT 4.350 1.510 4.665 4.600 ;
        RECT 5.895 0.440 6.170 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 7.200 5.260 ;
        RECT 0.200 2.410 0.360 4.820 ;
        RECT 1.860 2.410 2.020 4.820 ;
        RECT 3.520 2.410 3.680 4.820 ;
        RECT 5.180 2.410 5.340 4.820 ;
        RECT 6.840 2.410 7.000 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
        RECT 0.200 0.220 0.360 1.170 ;
        RECT 1.860 0.220 2.020 1.170 ;
        RECT 3.520 0.220 3.680 1.170 ;
        RECT 5.180 0.220 5.340 1.170 ;
        RECT 6.840 0.220 7.000 1.170 ;
    END
  END VSS
END tehvrow_inv_x8

END LIBRARY
