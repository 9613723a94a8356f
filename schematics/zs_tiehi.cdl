* zs_tiehi: tie-high with a diode-connected NMOS start-up device (thesis Fig. 2.6)
* Hand-written reference schematic (zistack); sizes in reports/sizing.md.
.SUBCKT zs_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MNH XH XH VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPH L_HI XH VDD VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
.ENDS
