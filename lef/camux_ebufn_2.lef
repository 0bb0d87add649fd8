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
        RECT 0.575 0.735 0.865 0.760 ;
        RECT 0.550 0.760 0.865 0.945 ;
        RECT 0.550 0.945 0.710 1.180 ;
        RECT 0.500 1.180 0.760 1.340 ;
        RECT 0.575 1.995 0.865 2.020 ;
        RECT 0.575 2.020 1.280 2.180 ;
        RECT 0.575 2.180 0.865 2.205 ;
        RECT 1.120 2.180 1.280 2.600 ;
      LAYER Metal2 ;
        RECT 0.620 0.690 0.820 2.250 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 0.340 1.760 0.735 ;
        RECT 1.535 0.735 1.825 0.760 ;
        RECT 1.060 0.760 1.825 0.920 ;
        RECT 1.060 0.920 1.220 1.180 ;
        RECT 1.535 0.920 1.825 0.945 ;
        RECT 1.010 1.180 1.270 1.340 ;
        RECT 3.020 1.600 4.300 1.760 ;
        RECT 3.070 1.760 3.230 2.020 ;
        RECT 1.535 1.995 1.825 2.020 ;
        RECT 1.535 2.020 3.230 2.180 ;
        RECT 1.535 2.180 1.825 2.205 ;
      LAYER Metal2 ;
        RECT 1.580 0.690 1.780 2.250 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.340 2.720 0.500 ;
        RECT 2.305 0.500 2.465 0.705 ;
        RECT 2.255 0.705 2.515 0.735 ;
        RECT 2.240 0.735 2.530 0.945 ;
        RECT 2.255 2.385 2.515 2.415 ;
        RECT 2.240 2.415 2.530 2.625 ;
        RECT 2.255 2.625 2.515 2.715 ;
      LAYER Metal2 ;
        RECT 2.285 0.690 2.485 2.670 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.805 1.015 2.990 ;
        RECT 3.275 2.805 3.535 2.990 ;
        RECT 0.805 2.990 0.965 3.230 ;
        RECT 3.325 2.990 3.485 3.230 ;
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
      RECT 0.160 0.340 0.505 0.555 ;
      RECT 4.295 0.340 4.555 0.555 ;
      RECT 0.160 0.555 0.320 1.600 ;
      RECT 4.345 0.555 4.505 0.760 ;
      RECT 3.580 0.760 4.640 0.920 ;
      RECT 3.580 0.920 3.740 1.180 ;
      RECT 4.480 0.920 4.640 2.020 ;
      RECT 1.520 1.180 3.790 1.340 ;
      RECT 0.160 1.600 2.260 1.760 ;
      RECT 0.160 1.760 0.320 2.385 ;
      RECT 4.345 2.020 4.640 2.180 ;
      RECT 4.345 2.180 4.505 2.430 ;
      RECT 0.160 2.385 0.505 2.600 ;
      RECT 4.295 2.430 4.555 2.655 ;
      RECT 0.245 2.600 0.505 2.655 ;
    LAYER Via1 ;
      RECT 0.620 0.740 0.820 0.940 ;
      RECT 1.580 0.740 1.780 0.940 ;
      RECT 2.285 0.740 2.485 0.940 ;
      RECT 0.620 2.000 0.820 2.200 ;
      RECT 1.580 2.000 1.780 2.200 ;
      RECT 2.285 2.420 2.485 2.620 ;
  END
END camux_ebufn_2

END LIBRARY
