# written by tests/cases/datasheet/make_cases.tcl
VERSION 5.7 ;
MACRO rect
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 140.4 BY ;
  PIN VDD
    DIRECTION OUTPUT ;
    USE POWER ;
  END VDD
END rect
END LIBRARY
