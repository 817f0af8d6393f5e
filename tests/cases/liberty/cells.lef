VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE unitcase
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.720 ;
END unitcase
MACRO case__inv_1
  CLASS CORE ;
  FOREIGN case__inv_1 ;
  ORIGIN 0.000 0.000 ;
  # SIZE 9.0 BY 9.0 ; an old outline
  SIZE 1.380 BY 2.720 ;
  SITE unitcase ;
  PIN A
    DIRECTION INPUT ;
  END A
END case__inv_1
MACRO case__dff_1
  CLASS CORE ;
  FOREIGN case__dff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SITE unitcase ;
END case__dff_1
MACRO case__fill_1
  CLASS CORE SPACER ;
  FOREIGN case__fill_1 ;
END case__fill_1
