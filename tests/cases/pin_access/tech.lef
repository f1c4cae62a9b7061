VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Cont
  TYPE CUT ;
  SPACING 0.18 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.22 ;
  ENCLOSURE BELOW 0.010 0.05 ;
  ANTENNADIFFAREARATIO PWL ( ( 0 20 ) ( 0.159 20 ) ( 0.16 80 ) ) ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
END Metal2

LAYER Via2
  TYPE CUT ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
END Metal3

# Via1 cut 0.19 um square, Metal1 0.05 um past it at the ends and 0.01 um at the sides
VIA Via1_H DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via1_H

Via  Via1_V DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.1 -0.145 0.1 0.145 ;
  END Via1_V

# a contact has Metal1 too but no Via1 cut, so it must not count
Via Cont_S DEFAULT
  LAYER GatPoly ;
    RECT -0.15 -0.15 0.15 0.15 ;
  LAYER Cont ;
    RECT -0.08 -0.08 0.08 0.08 ;
  LAYER Metal1 ;
    RECT -0.08 -0.08 0.08 0.08 ;
END Cont_S

Via Via2_S DEFAULT
  LAYER Metal2 ;
    RECT -0.15 -0.15 0.15 0.15 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.15 -0.15 0.15 0.15 ;
END Via2_S

ViaRULE via1Array GENERATE
  LAYER Metal1 ;
    ENCLOSURE 0.050 0.010 ;
  LAYER Metal2 ;
    ENCLOSURE 0.050 0.005 ;
  LAYER Via1 ;
    RECT -0.08 -0.08 0.08 0.08 ;
    SPACING 0.480 BY 0.480 ;
END via1Array

END LIBRARY
