VERSION 5.8 ;
MACRO char_xor2_1
  CLASS CORE ;
  SIZE 4.320 BY 3.360 ;
END char_xor2_1
END LIBRARY
