# Technology LEF whose Via1 current limit is not a number
VERSION 5.8 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4x ;
END Via1

LAYER Via2
  TYPE CUT ;
END Via2

LAYER Via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

END LIBRARY
