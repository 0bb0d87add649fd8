MACRO camux_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 3.36 ;
END camux_fill_1
