VERSION 5.8 ;
MACRO char_stuck_1
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END char_stuck_1
END LIBRARY
