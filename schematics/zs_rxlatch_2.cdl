* zs_rxlatch_2: Rx-Latch x2: header gate on Vn, footer gate on Vp (thesis Fig. 2.7)
* Hand-written reference schematic (zistack); sizes in reports/sizing.md.
.SUBCKT zs_rxlatch_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP2 VP VN VDD VDD sg13_lv_pmos m=1 w=1.04u l=130.00n ng=1
MP1 Y A VP VDD sg13_lv_pmos m=1 w=1.04u l=130.00n ng=1
MN1 Y A VN VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN2 VN VP VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
.ENDS
