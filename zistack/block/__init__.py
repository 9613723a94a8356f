"""The zs_block flow (issue "A real block"): a small ORFS block using every zistack cell,
checked by kit DRC and LVS, Icarus gate-level simulation and OpenSTA. See flow.py."""
