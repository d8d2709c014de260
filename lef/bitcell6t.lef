# Written by snip-cell views (snipcell/lef.py) from the layout generators; not edited by hand.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell6t
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell6t 0 0 ;
  SIZE 1.230 BY 3.590 ;
  SYMMETRY X Y ;
  SITE snipcell_sram ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 0.490 0.105 0.965 ;
      LAYER Metal2 ;
        RECT 0.000 0.720 1.230 0.920 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 2.625 1.335 3.100 ;
      LAYER Metal2 ;
        RECT 0.000 2.670 1.230 2.870 ;
    END
  END BLB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 -0.145 0.445 0.145 ;
        RECT 0.785 3.445 1.105 3.735 ;
      LAYER Metal2 ;
        RECT 0.140 -0.100 0.860 0.100 ;
        RECT 0.370 3.490 1.090 3.690 ;
      LAYER Metal3 ;
        RECT 0.515 -0.145 0.715 3.735 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 1.255 1.335 1.685 ;
        RECT -0.105 1.905 0.105 2.335 ;
      LAYER Metal2 ;
        RECT 0.000 1.440 1.230 2.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.265 1.335 0.750 ;
        RECT -0.105 2.840 0.105 3.325 ;
      LAYER Metal2 ;
        RECT 0.000 0.310 1.230 0.510 ;
        RECT 0.000 3.080 1.230 3.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.575 0.490 0.735 1.670 ;
      RECT 0.155 1.460 0.575 1.620 ;
      RECT 0.495 1.920 0.655 3.100 ;
      RECT 0.655 1.970 1.075 2.130 ;
  END
END bitcell6t

END LIBRARY
