VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE hand_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END hand_site

MACRO hand_b_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hand_b_x1 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE hand_site ;
  PROPERTY drawing "two ports ; one pin" ;
  PIN C
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.600 0.860 1.000 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      CLASS CORE ;
      LAYER Metal1 ;
        RECT 0.615 2.300 0.825 2.700 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.800 0.960 3.100 ;
      LAYER Metal1 ;
        RECT 0.100 3.300 0.400 3.900 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.300 4.000 0.700 4.400 ;
    END
  END E
  PIN VDD
    DIRECTION INOUT ;
    use power ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    Use Ground ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END hand_b_x1

Macro hand_a_x1
  Class Core ;
  Origin 0 0 ;
  Size 1.440 By 5.040 ;
  Pin A
    Direction Input ;
    Use Signal ;
    Port
      Layer Metal1 ;
        Rect 0.615 1.450 0.825 1.650 ;
        Rect 0.615 1.650 0.825 1.850 ;
    End
  End A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.600 1.300 2.000 ;
        RECT 0.950 1.550 1.150 1.850 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.225 2.410 0.385 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.225 0.220 0.385 1.170 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 2.500 1.300 3.500 ;
    LAYER Via1 ;
      RECT 0.625 2.905 0.815 3.095 ;
  END
END hand_a_x1

MACRO hand_tie
  CLASS CORE WELLTAP ;
  SIZE 0.480 BY 5.040 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END hand_tie

END LIBRARY
