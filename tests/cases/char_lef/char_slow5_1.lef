VERSION 5.8 ;
MACRO char_slow5_1
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END char_slow5_1
END LIBRARY
