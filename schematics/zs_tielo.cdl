* zs_tielo: tie-low with a diode-connected PMOS start-up device (thesis Fig. 2.6)
* Hand-written reference schematic (zistack); sizes in reports/sizing.md.
.SUBCKT zs_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MPL XL XL VDD VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MNL L_LO XL VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
