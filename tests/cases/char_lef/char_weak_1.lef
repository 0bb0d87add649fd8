VERSION 5.8 ;
MACRO char_weak_1
  CLASS CORE ;
  SIZE 2.880 BY 3.360 ;
END char_weak_1
END LIBRARY
