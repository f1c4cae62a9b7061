VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10560 20160 ) ;
ROW ROW_0 tehvrow_site 2400 5040 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 tehvrow_site 2400 10080 FS DO 12 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - FILLER_0_10 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 7200 5040 ) N ;
    - FILLER_0_6 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 5280 5040 ) N ;
    - FILLER_1_0 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 2400 10080 ) FS ;
    - FILLER_1_10 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 7200 10080 ) FS ;
    - FILLER_1_11 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 7680 10080 ) FS ;
    - TAP_0_2400 tehvrow_tap + FIXED ( 2400 5040 ) N ;
    - TAP_1_5760 tehvrow_tap + FIXED ( 5760 10080 ) FS ;
    - u0 tehvrow_inv_x1 + PLACED ( 3840 5040 ) N ;
    - u1 tehvrow_inv_x1 + PLACED ( 5760 5040 ) N ;
    - u2 tehvrow_inv_x1 + PLACED ( 4320 10080 ) FS ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 4 ;
    - a ( PIN a ) ( u0 A ) ;
    - n0 ( u0 Y ) ( u1 A ) ;
    - n1 ( u1 Y ) ( u2 A ) ;
    - y ( PIN y ) ( u2 Y ) ;
END NETS
END DESIGN
