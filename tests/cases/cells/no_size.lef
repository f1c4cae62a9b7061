VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
END tehvrow_inv_x1

END LIBRARY
