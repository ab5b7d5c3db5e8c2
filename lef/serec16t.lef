VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE serec16t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END serec16t

END LIBRARY
