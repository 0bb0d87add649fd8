VERSION 5.8 ;
MACRO char_firm_1
  CLASS CORE ;
  SIZE 2.880 BY 3.360 ;
END char_firm_1
END LIBRARY
