# Written by snip-cell views (snipcell/lef.py) from the layout generators; not edited by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE snipcell_sram
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 1.230 BY 3.590 ;
END snipcell_sram

END LIBRARY
