MACRO classless
  SIZE 0.96 BY 5.04 ;
  SITE IndelsSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END classless
