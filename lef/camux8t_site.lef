# Made by: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc gen/generate.tcl, from tech/template.tcl
VERSION 5.8 ;

SITE camux8t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END camux8t

END LIBRARY
