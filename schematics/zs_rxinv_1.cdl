* zs_rxinv_1: baseline receiver inverter x1 (thesis Fig. 2.2, Rx)
* Hand-written reference schematic (zistack); sizes in reports/sizing.md.
.SUBCKT zs_rxinv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=350.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
.ENDS
