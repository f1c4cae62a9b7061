VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wide ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50880 20160 ) ;
ROW ROW_0 tehvrow_site 2400 5040 N DO 96 BY 1 STEP 480 0 ;
ROW ROW_1 tehvrow_site 2400 10080 FS DO 96 BY 1 STEP 480 0 ;
COMPONENTS 37 ;
    - FILLER_0_90 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 45600 5040 ) N ;
    - FILLER_0_94 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 47520 5040 ) N ;
    - FILLER_1_11 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 7680 10080 ) FS ;
    - FILLER_1_15 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 9600 10080 ) FS ;
    - FILLER_1_19 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 11520 10080 ) FS ;
    - FILLER_1_23 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 13440 10080 ) FS ;
    - FILLER_1_27 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 15360 10080 ) FS ;
    - FILLER_1_3 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 3840 10080 ) FS ;
    - FILLER_1_31 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 17280 10080 ) FS ;
    - FILLER_1_35 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 19200 10080 ) FS ;
    - FILLER_1_39 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 21120 10080 ) FS ;
    - FILLER_1_43 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 23040 10080 ) FS ;
    - FILLER_1_47 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 24960 10080 ) FS ;
    - FILLER_1_51 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 26880 10080 ) FS ;
    - FILLER_1_55 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 28800 10080 ) FS ;
    - FILLER_1_59 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 30720 10080 ) FS ;
    - FILLER_1_63 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 32640 10080 ) FS ;
    - FILLER_1_67 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 34560 10080 ) FS ;
    - FILLER_1_7 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 5760 10080 ) FS ;
    - FILLER_1_71 tehvrow_fill_x4 + SOURCE DIST + PLACED ( 36480 10080 ) FS ;
    - FILLER_1_90 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 45600 10080 ) FS ;
    - FILLER_1_92 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 46560 10080 ) FS ;
    - FILLER_1_93 tehvrow_fill_x1 + SOURCE DIST + PLACED ( 47040 10080 ) FS ;
    - FILLER_1_94 tehvrow_fill_x2 + SOURCE DIST + PLACED ( 47520 10080 ) FS ;
    - TAP_0_2400 tehvrow_tap + FIXED ( 2400 5040 ) N ;
    - TAP_0_38400 tehvrow_tap + FIXED ( 38400 5040 ) N ;
    - TAP_1_2400 tehvrow_tap + FIXED ( 2400 10080 ) FS ;
    - TAP_1_38400 tehvrow_tap + FIXED ( 38400 10080 ) FS ;
    - b0 tehvrow_buf_tp + PLACED ( 3840 5040 ) N ;
    - t0 tehvrow_tap + PLACED ( 42720 5040 ) N ;
    - t1 tehvrow_tap + PLACED ( 44160 5040 ) N ;
    - t2 tehvrow_tap + PLACED ( 42720 10080 ) FS ;
    - t3 tehvrow_tap + PLACED ( 44160 10080 ) FS ;
    - u0 tehvrow_inv_x1 + PLACED ( 39840 5040 ) N ;
    - u1 tehvrow_inv_x1 + PLACED ( 41280 5040 ) N ;
    - u2 tehvrow_inv_x1 + PLACED ( 39840 10080 ) FS ;
    - u3 tehvrow_inv_x1 + PLACED ( 41280 10080 ) FS ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 6 ;
    - a ( PIN a ) ( u0 A ) ;
    - n0 ( u0 Y ) ( u1 A ) ;
    - n1 ( u1 Y ) ( u2 A ) ;
    - n2 ( u2 Y ) ( u3 A ) ;
    - n3 ( u3 Y ) ( b0 A ) ;
    - y ( PIN y ) ( b0 Y ) ;
END NETS
END DESIGN
