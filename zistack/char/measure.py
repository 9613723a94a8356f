"""Measurement decks on the extracted netlists (and kit cells): NLDM timing/power/input charge,
leakage per input state, FO4 delay. Each deck is one ngspice process.

Timing deck (one per cell x corner x input slew): one copy of the cell per output load, each
with its own supply and its own input source, so every copy's supply energy and input charge
is measured alone. The input is a linear ramp whose 20-80 % time is the table's input
transition (0-100 % = slew / 0.6); it rises at t1 (output falls), then falls at t2 (output
rises). Delays 50 % -> 50 %, output transitions 20-80 % (the kit's thresholds,
slew_derate_from_library 1). Stack gate nodes start in the wanted state (nodeset).
"""
import math

from .bench import CORNERS, Dut, fmt, header, input_pins, output_pin

T1 = 0.1e-9
WINDOW = 40e-9           # after each input ramp: the slowest edge (rxstc_1, ss, 0.3 pF) ends in < 20 ns
OPTIONS = ".options reltol=1e-4 trtol=1"   # checked against tstep 1 ps: delays within 1 %
TSTEP = "200p"


def ramp(slew: float) -> float:
    """0-100 % time of a linear ramp with this 20-80 % transition (s)."""
    return slew / 0.6


def times(slew_ns: float):
    tr = ramp(slew_ns * 1e-9)
    t2 = T1 + tr + WINDOW
    tend = t2 + tr + WINDOW
    return tr, t2, tend


def timing_deck(cell: str, ck: str, slew_ns: float, loads_pf: list) -> str:
    c = CORNERS[ck]
    d = Dut(cell)
    a, y = input_pins(cell)[0], output_pin(cell)
    v = c.vdd
    tr, t2, tend = times(slew_ns)
    lines = [header(c, [d], f"NLDM timing of {cell} (extracted), input transition {fmt(slew_ns)} ns,"
                            f" loads {', '.join(fmt(x) for x in loads_pf)} pF"), OPTIONS]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran {TSTEP} {fmt(tend)}"]
    vh, v20, v80 = v / 2, 0.2 * v, 0.8 * v
    for j, cl in enumerate(loads_pf):
        lines += [f"Vdd{j} vdd{j} 0 {fmt(v)}",
                  f"Va{j} a{j} 0 PWL(0 0 {fmt(T1)} 0 {fmt(T1 + tr)} {fmt(v)} {fmt(t2)} {fmt(v)} "
                  f"{fmt(t2 + tr)} 0)",
                  d.inst(f"X{j}", **{a: f"a{j}", y: f"y{j}", "VDD": f"vdd{j}", "VSS": "0"}),
                  f"Cl{j} y{j} 0 {fmt(cl * 1e-12)}", d.nodesets(f"X{j}", v)]
        ctl += [f"meas tran df{j} trig v(a{j}) val={fmt(vh)} rise=1 targ v(y{j}) val={fmt(vh)} fall=1",
                f"meas tran dr{j} trig v(a{j}) val={fmt(vh)} fall=1 targ v(y{j}) val={fmt(vh)} rise=1",
                f"meas tran sf{j} trig v(y{j}) val={fmt(v80)} fall=1 targ v(y{j}) val={fmt(v20)} fall=1",
                f"meas tran sr{j} trig v(y{j}) val={fmt(v20)} rise=1 targ v(y{j}) val={fmt(v80)} rise=1",
                f"meas tran qf{j} integ i(vdd{j}) from={fmt(T1)} to={fmt(t2)}",
                f"meas tran qr{j} integ i(vdd{j}) from={fmt(t2)} to={fmt(tend)}",
                f"meas tran lf{j} avg i(vdd{j}) from={fmt(t2 - 1e-9)} to={fmt(t2)}",
                f"meas tran lr{j} avg i(vdd{j}) from={fmt(tend - 1e-9)} to={fmt(tend)}",
                f"meas tran cr{j} integ i(va{j}) from={fmt(T1)} to={fmt(t2)}",
                f"meas tran cf{j} integ i(va{j}) from={fmt(t2)} to={fmt(tend)}",
                f"meas tran ya{j} find v(y{j}) at={fmt(t2 - 1e-12)}",
                f"meas tran yb{j} find v(y{j}) at={fmt(tend - 1e-12)}",
                "echo RESULT " + " ".join(f"{k}{j} $&{k}{j}" for k in
                                          ("df", "dr", "sf", "sr", "qf", "qr", "lf", "lr", "cr", "cf",
                                           "ya", "yb"))]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


class MeasureError(RuntimeError):
    pass


def timing_parse(cell: str, ck: str, slew_ns: float, loads_pf: list, r: dict) -> list:
    """Per load: dict of cell_rise, cell_fall, rise_transition, fall_transition (ns),
    rise_power, fall_power (pJ, internal), cin_rise, cin_fall (pF)."""
    v = CORNERS[ck].vdd
    tr, t2, tend = times(slew_ns)
    out = []
    for j, cl in enumerate(loads_pf):
        g = {k: r.get(f"{k}{j}", math.nan) for k in
             ("df", "dr", "sf", "sr", "qf", "qr", "lf", "lr", "cr", "cf", "ya", "yb")}
        bad = [k for k, x in g.items() if not (x == x)]
        if bad:
            raise MeasureError(f"{cell} {ck} slew {slew_ns} load {cl}: measurement(s) {bad} failed")
        if not (g["ya"] < 0.02 * v and g["yb"] > 0.98 * v):
            raise MeasureError(f"{cell} {ck} slew {slew_ns} load {cl}: output not settled "
                               f"({g['ya']:.3g} V, {g['yb']:.3g} V) within the {WINDOW * 1e9:g} ns window")
        e_fall = -v * g["qf"] + v * g["lf"] * (t2 - T1)          # J; lf, lr are i(vdd) < 0
        e_rise = -v * g["qr"] + v * g["lr"] * (tend - t2) - cl * 1e-12 * v * v
        out.append({"cell_fall": g["df"] * 1e9, "cell_rise": g["dr"] * 1e9,
                    "fall_transition": g["sf"] * 1e9, "rise_transition": g["sr"] * 1e9,
                    "fall_power": e_fall * 1e12, "rise_power": e_rise * 1e12,
                    "cin_rise": abs(g["cr"]) / v * 1e12, "cin_fall": abs(g["cf"]) / v * 1e12})
    return out


# ------------------------------------------------------------------------ leakage
def leak_deck(cell: str, ck: str) -> str:
    """Operating point per input state; P = sum over sources of V * I delivered (supply and
    input, so gate leakage through the input counts, as in the kit's Liberty)."""
    from .bench import states
    c = CORNERS[ck]
    d = Dut(cell)
    v = c.vdd
    pins = input_pins(cell) if not d.kit else [p for p in d.signal_pins if p == "A"]
    lines = [header(c, [d], f"leakage of {cell} per input state"), f"Vdd vdd 0 {fmt(v)}", "Vss vss 0 0"]
    nets = {"VDD": "vdd", "VSS": "vss"}
    for p in d.signal_pins:
        if p in pins:
            lines.append(f"V{p.lower()} in_{p.lower()} 0 0")
            nets[p] = f"in_{p.lower()}"
        else:
            nets[p] = f"out_{p.lower()}"          # outputs left open
    lines += [d.inst("Xd", **nets), d.nodesets("Xd", v)]
    ctl = [".control", "set noaskquit", "set num_threads=1"]
    sts = states(cell) if not d.kit else [{p: k} for p in pins for k in (0, 1)] or [{}]
    for k, st in enumerate(sts):
        for p, val in st.items():
            ctl.append(f"alter V{p.lower()} dc = {fmt(val * v)}")
        ctl += ["op", f"let p{k} = -i(vdd) * {fmt(v)}"
                + "".join(f" - i(v{p.lower()}) * v(in_{p.lower()})" for p in st),
                f"let i{k} = -i(vdd)", f"echo RESULT p{k} $&p{k} i{k} $&i{k}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def leak_states(cell: str) -> list:
    from .bench import states
    if cell.startswith("sg13g2_"):
        d = Dut(cell)
        return [{"A": 0}, {"A": 1}] if "A" in d.signal_pins else [{}]
    return states(cell)


def leak_parse(cell: str, r: dict) -> list:
    """[(state, power W, I_VDD A)]"""
    out = []
    for k, st in enumerate(leak_states(cell)):
        p, i = r.get(f"p{k}", math.nan), r.get(f"i{k}", math.nan)
        if not (p == p):
            raise MeasureError(f"{cell}: leakage state {st} failed")
        out.append((st, p, i))
    return out


# ------------------------------------------------------------------------ FO4
def fo4_deck(cell: str, ck: str) -> str:
    """A driver copy of the cell (ideal 20 ps input ramps) drives the cell under test, which
    drives four copies of itself; delay from the DUT input to its output, 50 % -> 50 %."""
    c = CORNERS[ck]
    d = Dut(cell)
    v = c.vdd
    outp = [p for p in d.signal_pins if p != "A"][0]
    te, t1, t2, tend = 20e-12, 1e-9, 6e-9, 11e-9
    lines = [header(c, [d], f"FO4 delay of {cell}"), f"Vdd vdd 0 {fmt(v)}", "Vss vss 0 0",
             f"Vin in 0 PWL(0 0 {fmt(t1)} 0 {fmt(t1 + te)} {fmt(v)} {fmt(t2)} {fmt(v)} "
             f"{fmt(t2 + te)} 0)",
             d.inst("Xdrv", A="in", **{outp: "a"}, VDD="vdd", VSS="vss"),
             d.inst("Xdut", A="a", **{outp: "y"}, VDD="vdd", VSS="vss")]
    for i in range(4):
        lines.append(d.inst(f"Xl{i}", A="y", **{outp: f"n{i}"}, VDD="vdd", VSS="vss"))
    for i in ("drv", "dut", "l0", "l1", "l2", "l3"):
        ns = d.nodesets(f"X{i}", v)
        if ns:
            lines.append(ns)
    vh = fmt(v / 2)
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran 10p {fmt(tend)}",
           f"meas tran d1 trig v(a) val={vh} cross=1 targ v(y) val={vh} cross=1",
           f"meas tran d2 trig v(a) val={vh} cross=2 targ v(y) val={vh} cross=2",
           "echo RESULT d1 $&d1 d2 $&d2", ".endc", ".end"]
    return "\n".join(lines + [OPTIONS] + ctl) + "\n"


def fo4_parse(r: dict) -> float:
    """Mean of the two edges' delays, ns."""
    return (r["d1"] + r["d2"]) / 2 * 1e9
