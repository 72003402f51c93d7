MACRO vague
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
  SITE IndelsSite ;
  PIN A
    USE SIGNAL ;
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
END vague
