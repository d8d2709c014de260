* A made-up 1P macro in the kit's CDL form, for the peer script's tests.
* The sizes differ from the kit's, so that the mapping is seen to carry them over.

.SUBCKT RM_IHPSG13_8x2_c2_1P_BITKIT_EDGE_LR LWL NW PW VDD VSS
MN1 VSS LWL VSS VSS sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0
.ENDS
.SUBCKT RM_IHPSG13_8x2_c2_1P_BITKIT_CELL BLC_BOT BLC_TOP BLT_BOT BLT_TOP LWL NW PW 
+ RWL VDD VSS
MN0 NC NT VSS PW sg13_lv_nmos m=1 w=410.0n l=150.00n ng=1 nrd=0 nrs=0
MN1 NT NC VSS PW sg13_lv_nmos m=1 w=410.0n l=150.00n ng=1 nrd=0 nrs=0
MN3 NC RWL BLC_TOP PW sg13_lv_nmos m=1 w=0.32u l=0.14u ng=1 nrd=0 nrs=0
MN2 BLT_BOT LWL NT PW sg13_lv_nmos m=1 w=320n l=140n ng=1 nrd=0 nrs=0
MP1 NT NC VDD NW sg13_lv_pmos m=1 w=170.00n 
+ l=160.00n ng=1 nrd=0 nrs=0
MP0 NC NT VDD NW sg13_lv_pmos m=1 w=170.00n l=160.00n ng=1 nrd=0 nrs=0
R1 BLC_BOT BLC_TOP lvsres w=2.6e-07 l=6e-07
R0 BLT_BOT BLT_TOP lvsres w=2.6e-07 l=6e-07
R2 RWL LWL lvsres w=2.6e-07 l=6e-07
.ENDS
.SUBCKT RM_IHPSG13_8x2_c2_1P_BITKIT_16x2_SRAM A_BLC<0> A_BLT<0> A_WL<0> VDD_CORE VSS
XCELL<0> A_BLC<0> A_BLC<0> A_BLT<0> A_BLT<0> A_WL<0> VDD_CORE VSS A_WL<0> VDD_CORE VSS /
+ RM_IHPSG13_8x2_c2_1P_BITKIT_CELL
.ENDS
