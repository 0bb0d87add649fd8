# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/camux_ebufn_2.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO camux_ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN camux_ebufn_2 0 0 ;
  SIZE 4.800 BY 3.360 ;
  SYMMETRY X Y ;
  SITE camux8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.835 1.600 4.300 1.760 ;
        RECT 3.835 1.760 3.995 2.020 ;
        RECT 3.520 2.020 3.995 2.180 ;
        RECT 3.520 2.180 3.680 2.600 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 0.760 1.760 0.920 ;
        RECT 0.640 0.920 0.800 1.180 ;
        RECT 0.500 1.180 0.800 1.340 ;
        RECT 0.640 1.340 0.800 1.600 ;
        RECT 0.640 1.600 1.780 1.760 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 0.315 2.305 0.340 ;
        RECT 2.015 0.340 3.005 0.500 ;
        RECT 2.015 0.500 2.305 0.525 ;
        RECT 2.845 0.500 3.005 0.705 ;
        RECT 2.795 0.705 3.055 0.920 ;
        RECT 1.775 2.385 2.035 2.415 ;
        RECT 1.775 2.415 2.305 2.625 ;
        RECT 1.775 2.625 2.035 2.655 ;
      LAYER Metal2 ;
        RECT 2.060 0.270 2.260 2.670 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.805 1.015 3.020 ;
        RECT 3.785 2.805 4.045 3.020 ;
        RECT 0.805 3.020 0.965 3.230 ;
        RECT 3.835 3.020 3.995 3.230 ;
        RECT 0.000 3.230 4.800 3.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 4.800 0.130 ;
        RECT 0.805 0.130 0.965 0.340 ;
        RECT 3.835 0.130 3.995 0.340 ;
        RECT 0.755 0.340 1.015 0.555 ;
        RECT 3.785 0.340 4.045 0.555 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.315 0.575 0.525 ;
      RECT 4.295 0.340 4.555 0.555 ;
      RECT 0.245 0.525 0.505 0.555 ;
      RECT 4.345 0.555 4.505 0.760 ;
      RECT 3.580 0.760 4.640 0.920 ;
      RECT 3.580 0.920 3.740 1.180 ;
      RECT 4.480 0.920 4.640 2.020 ;
      RECT 1.010 1.180 3.790 1.340 ;
      RECT 2.540 1.600 2.800 1.760 ;
      RECT 2.590 1.760 2.750 2.020 ;
      RECT 0.805 2.020 2.750 2.180 ;
      RECT 4.345 2.020 4.640 2.180 ;
      RECT 0.805 2.180 0.965 2.440 ;
      RECT 4.345 2.180 4.505 2.385 ;
      RECT 4.295 2.385 4.555 2.655 ;
      RECT 0.230 2.415 0.520 2.440 ;
      RECT 0.230 2.440 0.965 2.600 ;
      RECT 0.230 2.600 0.520 2.625 ;
      RECT 0.245 2.625 0.505 2.655 ;
    LAYER Via1 ;
      RECT 0.275 0.320 0.475 0.520 ;
      RECT 2.060 0.320 2.260 0.520 ;
      RECT 0.275 2.420 0.475 2.620 ;
      RECT 2.060 2.420 2.260 2.620 ;
    LAYER Metal2 ;
      RECT 0.275 0.270 0.475 2.670 ;
  END
END camux_ebufn_2

END LIBRARY
