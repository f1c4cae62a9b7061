VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_tielo 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.440 1.305 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.225 2.410 0.385 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.225 0.220 0.385 1.170 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.590 1.970 1.215 2.230 ;
      RECT 1.055 2.230 1.215 4.600 ;
  END
END tehvrow_tielo

END LIBRARY
