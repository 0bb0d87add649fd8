# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/camux_inv_1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO camux_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN camux_inv_1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE camux8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.600 0.850 1.760 ;
        RECT 0.385 1.760 0.545 2.020 ;
        RECT 0.160 2.020 0.545 2.180 ;
        RECT 0.160 2.180 0.320 2.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.705 1.105 0.760 ;
        RECT 0.640 0.760 1.280 0.920 ;
        RECT 0.845 0.920 1.280 0.940 ;
        RECT 1.120 0.940 1.280 2.020 ;
        RECT 0.895 2.020 1.280 2.180 ;
        RECT 0.895 2.180 1.055 2.385 ;
        RECT 0.845 2.385 1.105 2.655 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.805 0.595 2.990 ;
        RECT 0.385 2.990 0.545 3.230 ;
        RECT 0.000 3.230 1.440 3.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 1.440 0.130 ;
        RECT 0.385 0.130 0.545 0.340 ;
        RECT 0.335 0.340 0.595 0.555 ;
    END
  END VSS
END camux_inv_1

END LIBRARY
