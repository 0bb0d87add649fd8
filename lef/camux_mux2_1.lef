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
        RECT 1.535 1.600 2.815 1.760 ;
        RECT 2.605 1.760 2.765 2.020 ;
        RECT 2.560 2.020 2.765 2.180 ;
        RECT 2.560 2.180 2.720 2.600 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 0.340 1.760 0.760 ;
        RECT 1.600 0.760 2.255 0.920 ;
        RECT 2.095 0.920 2.255 1.180 ;
        RECT 2.045 1.180 2.305 1.340 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 1.600 1.285 1.760 ;
        RECT 1.075 1.760 1.235 2.020 ;
        RECT 1.075 2.020 1.280 2.180 ;
        RECT 1.120 2.180 1.280 2.600 ;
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
        RECT 4.000 0.940 4.160 2.020 ;
        RECT 3.850 2.020 4.160 2.180 ;
        RECT 3.850 2.180 4.010 2.385 ;
        RECT 3.800 2.385 4.060 2.655 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 2.805 1.030 3.020 ;
        RECT 3.290 2.805 3.550 3.020 ;
        RECT 0.820 3.020 0.980 3.230 ;
        RECT 3.340 3.020 3.500 3.230 ;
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
      RECT 2.015 0.315 2.305 0.340 ;
      RECT 0.260 0.340 0.520 0.555 ;
      RECT 2.015 0.340 2.765 0.525 ;
      RECT 2.300 0.525 2.765 0.555 ;
      RECT 0.310 0.555 0.470 1.180 ;
      RECT 2.605 0.555 2.765 0.760 ;
      RECT 2.975 0.735 3.265 0.760 ;
      RECT 2.605 0.760 3.265 0.920 ;
      RECT 2.975 0.920 3.265 0.945 ;
      RECT 1.535 1.155 1.825 1.180 ;
      RECT 2.495 1.155 2.785 1.180 ;
      RECT 0.310 1.180 1.825 1.340 ;
      RECT 2.495 1.180 3.295 1.340 ;
      RECT 0.310 1.340 0.470 2.520 ;
      RECT 1.535 1.340 1.825 1.365 ;
      RECT 2.495 1.340 2.785 1.365 ;
      RECT 3.340 1.600 3.805 1.760 ;
      RECT 3.340 1.760 3.500 1.995 ;
      RECT 2.975 1.995 3.500 2.180 ;
      RECT 2.975 2.180 3.265 2.205 ;
      RECT 1.790 2.385 2.050 2.415 ;
      RECT 1.790 2.415 2.305 2.625 ;
      RECT 0.260 2.520 0.520 3.020 ;
      RECT 1.790 2.625 2.050 2.655 ;
      RECT 1.535 2.835 1.825 2.860 ;
      RECT 2.495 2.835 2.785 2.860 ;
      RECT 1.535 2.860 2.785 3.020 ;
      RECT 1.535 3.020 1.825 3.045 ;
      RECT 2.495 3.020 2.785 3.045 ;
    LAYER Via1 ;
      RECT 2.060 0.320 2.260 0.520 ;
      RECT 3.020 0.740 3.220 0.940 ;
      RECT 1.580 1.160 1.780 1.360 ;
      RECT 2.540 1.160 2.740 1.360 ;
      RECT 3.020 2.000 3.220 2.200 ;
      RECT 2.060 2.420 2.260 2.620 ;
      RECT 1.580 2.840 1.780 3.040 ;
      RECT 2.540 2.840 2.740 3.040 ;
    LAYER Metal2 ;
      RECT 2.060 0.270 2.260 2.670 ;
      RECT 3.020 0.690 3.220 2.250 ;
      RECT 1.580 1.110 1.780 3.090 ;
      RECT 2.540 1.110 2.740 3.090 ;
  END
END camux_mux2_1

END LIBRARY
