VERSION 5.8 ;
MACRO char_releasing_1
  CLASS CORE ;
  SIZE 2.880 BY 3.360 ;
END char_releasing_1
END LIBRARY
