* zs_tap: well and substrate tap cell. Hand-written reference schematic (zistack).
* No devices: the p+ substrate tie is on VSS, the n+ NWell tie on VDD.
.SUBCKT zs_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
