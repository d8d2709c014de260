# Written by snip-cell views (snipcell/lef.py) from the layout generators; not edited by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tapstrap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tapstrap 0 0 ;
  SIZE 1.230 BY 3.590 ;
  SYMMETRY X Y ;
  SITE snipcell_sram ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.720 1.230 0.920 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.670 1.230 2.870 ;
    END
  END BLB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 1.545 0.745 2.045 ;
      LAYER Metal2 ;
        RECT 0.000 1.440 1.230 2.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 0.265 0.745 0.645 ;
        RECT 0.485 2.945 0.745 3.325 ;
      LAYER Metal2 ;
        RECT 0.000 0.310 1.230 0.510 ;
        RECT 0.000 3.080 1.230 3.280 ;
    END
  END VSS
END tapstrap

END LIBRARY
