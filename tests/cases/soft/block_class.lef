MACRO slab
  CLASS BLOCK ;
  SIZE 9.6 BY 10.08 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END slab
