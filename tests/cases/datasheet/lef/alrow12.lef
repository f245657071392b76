# Test case site. The reader must skip this comment: SIZE 9.990 BY 9.990 ;
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE alrow12
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END alrow12
END LIBRARY
