# Technology LEF with a letter O in the Metal1 PITCH

VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5O ;
  WIDTH 0.17 ;
END Metal1

END LIBRARY
