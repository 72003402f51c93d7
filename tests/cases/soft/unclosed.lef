MACRO open_ended
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
