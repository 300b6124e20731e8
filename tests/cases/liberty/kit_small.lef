VERSION 5.7 ;
  BUSBITCHARS "[]" ;
SITE unithd
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unithd
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__inv_1
END LIBRARY
