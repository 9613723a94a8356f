# Power-up preset bench

`powerup.cir.in`, filled by `zistack/bench/powerup.py` (`python -m zistack.bench powerup`, part of
`make benches`): VDD ramps 0 → 1.20 V in 1 ns, 1 µs and 1 ms at tt (25 °C), ss (125 °C) and ff
(−40 °C); every Latch cell (Vp/Vn) and STC cell (TH/TL, stack Vp/Vn) with A held low and high; Y
drives a kit `sg13g2_inv_1`. One deck per (corner, ramp). Results, waveforms and PNG plots in
`build/benches/`; report `reports/powerup.md`.
