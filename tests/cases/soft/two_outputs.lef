MACRO splitter
  CLASS CORE ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END splitter
