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
        RECT 0.590 1.180 0.850 1.340 ;
        RECT 0.160 1.180 0.850 1.340 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.310 1.055 0.990 ;
        RECT 0.895 1.990 1.055 3.050 ;
        RECT 1.120 0.310 1.280 3.050 ;
        RECT 0.895 0.310 1.280 0.990 ;
        RECT 0.895 1.990 1.280 3.050 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 1.440 3.490 ;
        RECT 0.385 1.990 0.545 3.070 ;
        RECT 0.385 1.990 0.545 3.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 1.440 0.130 ;
        RECT 0.385 0.290 0.545 0.990 ;
        RECT 0.385 0.000 0.545 0.990 ;
    END
  END VSS
END camux_inv_1

END LIBRARY
