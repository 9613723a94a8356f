# OpenROAD: the LVS netlist of the routed zs_block. write_cdl writes only the top .SUBCKT
# (fill cells left out); the runner appends the kit and zistack subcircuits.
# env: ZS_RESULTS, ZS_CDL (output), ZS_MASTERS_CDL (space-separated CDL files of every master)
read_db $::env(ZS_RESULTS)/6_final.odb
write_cdl -masters $::env(ZS_MASTERS_CDL) $::env(ZS_CDL)
