# oxrail SITEs, generated from tech/template.tcl by scripts/write_lef.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE oxrail_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 6.120 ;
END oxrail_site

SITE oxrail_site_dbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 12.240 ;
END oxrail_site_dbl

END LIBRARY
