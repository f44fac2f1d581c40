# One INV_X1 and one TAP in a row, for the merge cases of tests/test_flow.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 3360 ) ;

ROW ROW_0 UsherSite 0 0 N DO 6 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
  - tap TAP + PLACED ( 0 0 ) N ;
  - inv INV_X1 + PLACED ( 960 0 ) N ;
END COMPONENTS

END DESIGN
