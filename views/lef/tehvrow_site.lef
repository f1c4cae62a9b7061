VERSION 5.8 ;

SITE tehvrow_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END tehvrow_site

END LIBRARY
