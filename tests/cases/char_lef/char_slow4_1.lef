VERSION 5.8 ;
MACRO char_slow4_1
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END char_slow4_1
END LIBRARY
