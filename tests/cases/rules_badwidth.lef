# Technology LEF with a letter O in the Metal2 WIDTH

VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5 ;
  WIDTH 0.17 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.6 ;
  WIDTH O.21 ;
END Metal2

END LIBRARY
