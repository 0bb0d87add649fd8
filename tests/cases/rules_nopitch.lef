# Technology LEF whose Metal1 has no PITCH

VERSION 5.7 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.17 ;
END Metal1

END LIBRARY
