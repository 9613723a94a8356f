* zs_fill_1: one-site filler. Hand-written reference schematic (zistack). No devices.
.SUBCKT zs_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
