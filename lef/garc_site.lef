# garc_site.lef : CoreSite of the slice rows
# Generated from the row frame of the technology file by: python3 -m garc.lef site

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

END LIBRARY
