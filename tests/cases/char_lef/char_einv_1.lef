VERSION 5.8 ;
MACRO char_einv_1
  CLASS CORE ;
  SIZE 2.880 BY 3.360 ;
END char_einv_1
END LIBRARY
