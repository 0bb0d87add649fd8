VERSION 5.8 ;
MACRO char_fed_1
  CLASS CORE ;
  SIZE 2.880 BY 3.360 ;
END char_fed_1
END LIBRARY
