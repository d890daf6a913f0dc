VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_T
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 5.44 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END INV_T

MACRO NAND_T
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 5.44 ;
  SITE unithd ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END NAND_T

END LIBRARY
