VERSION 5.7 ;
# Macros for the LEF area reader
MACRO demo_no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END demo_no_size
MACRO demo_after
  CLASS CORE ;
  SIZE 2.000 BY 3.000 ;
END demo_after
MACRO demo_short_size
  CLASS CORE ;
  SIZE 1.380 BY ;
END demo_short_size
MACRO demo_zero_width
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END demo_zero_width
MACRO demo_text_height
  CLASS CORE ;
  SIZE 1.380 BY tall ;
END demo_text_height
MACRO demo_commented
  CLASS CORE ;
  # SIZE 9.000 BY 9.000 ;
  SIZE 0.460 BY 2.720 ;
END demo_commented
END LIBRARY
