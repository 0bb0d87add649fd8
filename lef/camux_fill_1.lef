# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from cells/camux_fill_1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO camux_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN camux_fill_1 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE camux8t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.230 0.480 3.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.480 0.130 ;
    END
  END VSS
END camux_fill_1

END LIBRARY
