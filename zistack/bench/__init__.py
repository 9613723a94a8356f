"""Benches on the cells' netlists (extracted by klayout-pex when build/pex/<cell>.spice exists,
else the hand-written schematic) with the kit models in ngspice.

    python -m zistack.bench [powerup] [fmax] [cdm] [--quick] [--workers N]

powerup: VDD ramps 0 -> 1.20 V in 1 ns / 1 µs / 1 ms at tt/ss/ff, A held low and high: the
         Latch cells' Vp/Vn (and the STC cells' tie nodes) preset to the intended state.
fmax:    square wave into A, geometric bisection of the frequency at which the output's high
         level falls below VDD/2 (the thesis definition), FO4 load.
         powerup and fmax are reported together in reports/powerup.md.
cdm:     two supply domains on one substrate, field-induced CDM-like discharge into one grounded
         supply pin; peak gate-oxide voltages of the receiver devices (reports/cdm.md).

Deck templates are benches/<bench>/*.cir.in; filled decks, logs, waveforms, <bench>.json and
the PNG plots go to build/benches/.
"""
