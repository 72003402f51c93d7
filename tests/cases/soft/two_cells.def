VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 5040 ) ;
COMPONENTS 2 ;
    - upright dly_hf1 + PLACED ( 0 0 ) N ;
    - mirrored dly_hf1 + PLACED ( 2880 0 ) FN ;
END COMPONENTS
END DESIGN
