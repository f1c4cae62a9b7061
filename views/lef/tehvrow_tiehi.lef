VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_tiehi 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.410 1.305 4.600 ;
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
      RECT 0.590 1.550 1.215 1.810 ;
      RECT 1.055 0.440 1.215 1.550 ;
  END
END tehvrow_tiehi

END LIBRARY
