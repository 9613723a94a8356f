# CDM-like cross-domain bench

`cdm.cir.in`, filled by `zistack/bench/cdm.py` (`python -m zistack.bench cdm`): transmitter in
domain 1, receiver in domain 2, back-to-back kit diodes (`diodevdd_mod`) and a substrate
resistance between VSS1 and VSS2, a delayed power-rail clamp per domain, and a field-induced
discharge (C_CDM charged to ±V_CDM on the far domain's VSS, through R_dis + L_dis into the
grounded VDD1 or VDD2 pin). Every value and its reason: `P` in `zistack/bench/cdm.py` and the
table in `reports/cdm.md`. Peak |Vgs|, |Vgd| of every receiver device, swept over the clamp
delay. For comparison only, not gated.
