* taprow: the tap cell on both sides of a bitcell, compared by the kit's KLayout LVS deck
.include ../build/netlists/lvs/tapstrap.cdl
.include ../build/netlists/lvs/bitcell6t.cdl

.subckt taprow BL BLB WL VDD VSS
Xleft BL BLB VDD VSS tapstrap
Xcell BL BLB WL VDD VSS bitcell6t
Xright BL BLB VDD VSS tapstrap
.ends
