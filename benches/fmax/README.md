# fmax bench

`fmax.cir.in`, filled by `zistack/bench/fmax.py` (`python -m zistack.bench fmax`): square wave
into A, FO4 load (four copies of the cell itself), geometric bisection of the frequency inside
one ngspice run per cell. Criterion: the thesis' (output high level below VDD/2) plus a guard
(low level above VDD/2, or swing below VDD/4); a second bisection finds the full-swing
(≥ 80 % VDD) frequency. Report: section 2 of `reports/powerup.md`.
