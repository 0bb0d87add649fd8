# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/camux_mux2_1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO camux_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN camux_mux2_1 0 0 ;
  SIZE 4.320 BY 3.360 ;
  SYMMETRY X Y ;
  SITE camux8t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 0.340 1.760 0.760 ;
        RECT 1.585 0.760 1.760 0.920 ;
        RECT 1.585 0.920 1.745 1.180 ;
        RECT 1.535 1.180 2.815 1.340 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.045 1.600 2.305 1.760 ;
        RECT 2.095 1.760 2.255 2.020 ;
        RECT 2.095 2.020 3.200 2.180 ;
        RECT 3.040 2.180 3.200 2.600 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 1.155 1.345 1.365 ;
        RECT 1.055 1.995 1.345 2.205 ;
        RECT 1.120 2.205 1.280 2.600 ;
      LAYER Metal2 ;
        RECT 1.100 1.110 1.300 2.250 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.800 0.705 4.060 0.760 ;
        RECT 3.520 0.760 4.160 0.920 ;
        RECT 3.800 0.920 4.160 0.940 ;
        RECT 4.000 0.940 4.160 1.600 ;
        RECT 3.850 1.600 4.160 1.760 ;
        RECT 3.850 1.760 4.010 2.385 ;
        RECT 3.800 2.385 4.060 2.655 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 2.805 1.030 2.990 ;
        RECT 3.290 2.805 3.550 2.990 ;
        RECT 0.820 2.990 0.980 3.230 ;
        RECT 3.340 2.990 3.500 3.230 ;
        RECT 0.000 3.230 4.320 3.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 4.320 0.130 ;
        RECT 0.820 0.130 0.980 0.340 ;
        RECT 3.340 0.130 3.500 0.340 ;
        RECT 0.770 0.340 1.030 0.555 ;
        RECT 3.290 0.340 3.550 0.555 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.340 0.520 0.555 ;
      RECT 0.310 0.555 0.470 1.600 ;
      RECT 2.300 0.705 2.560 0.735 ;
      RECT 2.015 0.735 2.560 0.760 ;
      RECT 2.015 0.760 3.245 0.920 ;
      RECT 2.015 0.920 2.560 0.940 ;
      RECT 3.085 0.920 3.245 1.180 ;
      RECT 2.015 0.940 2.305 0.945 ;
      RECT 3.085 1.180 3.805 1.340 ;
      RECT 1.535 1.575 1.825 1.600 ;
      RECT 2.495 1.575 2.785 1.600 ;
      RECT 0.310 1.600 1.825 1.760 ;
      RECT 2.495 1.600 3.295 1.760 ;
      RECT 0.310 1.760 0.470 2.385 ;
      RECT 1.535 1.760 1.825 1.785 ;
      RECT 2.495 1.760 2.785 1.785 ;
      RECT 0.260 2.385 0.520 2.655 ;
      RECT 1.790 2.385 2.050 2.415 ;
      RECT 1.790 2.415 2.305 2.625 ;
      RECT 1.790 2.625 2.050 2.655 ;
      RECT 1.535 2.835 1.825 2.860 ;
      RECT 2.495 2.835 2.785 2.860 ;
      RECT 1.535 2.860 2.785 3.020 ;
      RECT 1.535 3.020 1.825 3.045 ;
      RECT 2.495 3.020 2.785 3.045 ;
    LAYER Via1 ;
      RECT 2.060 0.740 2.260 0.940 ;
      RECT 1.100 1.160 1.300 1.360 ;
      RECT 1.580 1.580 1.780 1.780 ;
      RECT 2.540 1.580 2.740 1.780 ;
      RECT 1.100 2.000 1.300 2.200 ;
      RECT 2.060 2.420 2.260 2.620 ;
      RECT 1.580 2.840 1.780 3.040 ;
      RECT 2.540 2.840 2.740 3.040 ;
    LAYER Metal2 ;
      RECT 2.060 0.690 2.260 2.670 ;
      RECT 1.580 1.530 1.780 3.090 ;
      RECT 2.540 1.530 2.740 3.090 ;
  END
END camux_mux2_1

END LIBRARY
