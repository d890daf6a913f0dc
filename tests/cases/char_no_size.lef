VERSION 5.8 ;

MACRO INV_T
  CLASS CORE ;
  SIZE 1.38 BY 5.44 ;
END INV_T

MACRO TAP_T
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END TAP_T

END LIBRARY
