MACRO camux_fill_1
  CLASS CORE SPACER ;
  SIZE 0.485 BY 3.360 ;
END camux_fill_1
