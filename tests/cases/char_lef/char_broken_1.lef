VERSION 5.8 ;
MACRO char_broken_1
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END char_broken_1
END LIBRARY
