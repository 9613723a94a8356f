"""Measurement decks on the extracted netlists (and kit cells): NLDM timing/power/input charge
per timing arc, leakage per input state, FO4 delay (a latch's setup / hold:
zistack.char.constraint). Each deck is one ngspice process.

Timing deck (one per cell x arc x corner x input slew): one copy of the cell per output load,
each with its own supply and its own input source, so every copy's supply energy and input
charge is measured alone. The arc's input (zistack.char.bench.arcs: one arc per input pin) is a
linear ramp whose 20-80 % time is the table's input transition (0-100 % = slew / 0.6); the other
inputs sit at the arc's non-controlling side values (DC sources). The input rises at t1, then
falls at t2; the output falls then rises (negative unate) or rises then falls (positive unate).
Delays input 50 % -> output 50 %, output transitions 20-80 % (the kit's thresholds,
slew_derate_from_library 1). A level shifter's input swings 0 -> its other domain's supply at
the corner (bench.in_high: 3.30 / 2.97 / 3.63 V at typ / slow / fast), so its 50 % and 20-80 %
points are of that swing. An up-shifter (zs_lsup_1) takes its input in the VDD domain and
swings its output to its VDDH, one VDDH source per copy: the output's 50 % and 20-80 % points
are of VDDH, and its internal energy counts the VDDH supply's as well (the load's C*VDDH^2
taken off). Stack gate nodes start in the wanted state (nodeset).

Latch opening arc (edge_deck: the enable pin's edge that makes the latch transparent, kit
dlhq_1 style timing_type rising_edge / falling_edge, non_unate): per copy the latch is closed
holding 0, the data pin goes to 1 while it is closed (the output must hold), then the enable
opens the latch (output rises: cell_rise), closes it again holding 1, the data goes to 0 and the
enable opens it (output falls: cell_fall). Delay from the enable's 50 % on its opening edge.
"""
import math

from .bench import (CORNERS, OTHER_SRC, Dut, arc as arc_of, arcs, cdef, fmt, full_states, header,
                    in_high, input_pins, is_latch, load_cap, other_level, other_pin, out_high,
                    output_pin)

T1 = 0.1e-9
WINDOW = 40e-9           # after each input ramp: the slowest edge (rxstc_1, ss, 0.3 pF) ends in < 20 ns
OPTIONS = ".options reltol=1e-4 trtol=1"   # checked against tstep 1 ps: delays within 1 %
TSTEP = "200p"
TGAP = 2e-9              # latch decks: settling after a closing edge / a data edge while closed
KEYS = ("df", "dr", "sf", "sr", "qf", "qr", "lf", "lr", "cr", "cf", "ya", "yb")
KEYS_UP = ("hf", "hr", "mf", "mr")   # an up-shifter's VDDH charge and current, as qf qr lf lr


def ramp(slew: float) -> float:
    """0-100 % time of a linear ramp with this 20-80 % transition (s)."""
    return slew / 0.6


def times(slew_ns: float):
    tr = ramp(slew_ns * 1e-9)
    t2 = T1 + tr + WINDOW
    tend = t2 + tr + WINDOW
    return tr, t2, tend


def _side_sources(d, j, side, vin, nets) -> list:
    """DC sources for an arc's side inputs of copy j (net s<j>_<pin>)."""
    out = []
    for p, val in side:
        n = f"s{j}_{p.lower()}"
        out.append(f"Vs{j}_{p.lower()} {n} 0 {fmt(val * vin)}")
        nets[p] = n
    return out


def timing_deck(cell: str, ck: str, slew_ns: float, loads_pf: list, pin: str | None = None) -> str:
    """NLDM deck of one arc (default: the first input's)."""
    ar = arc_of(cell, pin)
    if ar.edge:
        return edge_deck(cell, ck, slew_ns, loads_pf, ar.pin)
    c = CORNERS[ck]
    d = Dut(cell)
    a, y = ar.pin, output_pin(cell)
    v, vin = c.vdd, in_high(cell, ck, ar.pin)
    up = other_pin(cell)            # an up-shifter: its output swings to its own VDDH per copy
    vo = out_high(cell, ck)
    tr, t2, tend = times(slew_ns)
    what = "" if len(arcs(cell)) == 1 else f" arc {a} -> {y} ({ar.sense})"
    lines = [header(c, [d], f"NLDM timing of {cell} (extracted){what}, input transition "
                            f"{fmt(slew_ns)} ns, loads {', '.join(fmt(x) for x in loads_pf)} pF"),
             OPTIONS]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran {TSTEP} {fmt(tend)}"]
    vh, v20, v80, vih = vo / 2, 0.2 * vo, 0.8 * vo, vin / 2
    first, second = ("fall", "rise") if ar.sense == "negative_unate" else ("rise", "fall")
    for j, cl in enumerate(loads_pf):
        nets = {a: f"a{j}", y: f"y{j}", "VDD": f"vdd{j}", "VSS": "0"}
        if up:
            nets[up] = f"vddh{j}"
            lines.append(f"Vddh{j} vddh{j} 0 {fmt(vo)}")
        lines += [f"Vdd{j} vdd{j} 0 {fmt(v)}",
                  f"Va{j} a{j} 0 PWL(0 0 {fmt(T1)} 0 {fmt(T1 + tr)} {fmt(vin)} {fmt(t2)} {fmt(vin)} "
                  f"{fmt(t2 + tr)} 0)"]
        lines += _side_sources(d, j, ar.side, vin, nets)
        lines += [d.inst(f"X{j}", **nets), f"Cl{j} y{j} 0 {fmt(cl * 1e-12)}", d.nodesets(f"X{j}", v)]
        ctl += [f"meas tran df{j} trig v(a{j}) val={fmt(vih)} {'rise' if first == 'fall' else 'fall'}=1 "
                f"targ v(y{j}) val={fmt(vh)} fall=1",
                f"meas tran dr{j} trig v(a{j}) val={fmt(vih)} {'fall' if first == 'fall' else 'rise'}=1 "
                f"targ v(y{j}) val={fmt(vh)} rise=1",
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
                "echo RESULT " + " ".join(f"{k}{j} $&{k}{j}" for k in KEYS)]
        if up:
            ctl += [f"meas tran hf{j} integ i(vddh{j}) from={fmt(T1)} to={fmt(t2)}",
                    f"meas tran hr{j} integ i(vddh{j}) from={fmt(t2)} to={fmt(tend)}",
                    f"meas tran mf{j} avg i(vddh{j}) from={fmt(t2 - 1e-9)} to={fmt(t2)}",
                    f"meas tran mr{j} avg i(vddh{j}) from={fmt(tend - 1e-9)} to={fmt(tend)}",
                    "echo RESULT " + " ".join(f"{k}{j} $&{k}{j}" for k in KEYS_UP)]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def edge_times(slew_ns: float):
    """Latch opening-arc deck: (tr, close1, data1, open1, close2, data2, open2, end)."""
    tr = ramp(slew_ns * 1e-9)
    c1 = T1
    d1 = c1 + tr + TGAP
    o1 = d1 + tr + TGAP
    c2 = o1 + tr + WINDOW
    d2 = c2 + tr + TGAP
    o2 = d2 + tr + TGAP
    return tr, c1, d1, o1, c2, d2, o2, o2 + tr + WINDOW


def _pwl(points: list) -> str:
    return "PWL(" + " ".join(fmt(x) for x in points) + ")"


def _source(points: list) -> str:
    """A PWL, or plain DC when its values never change: a PWL's corners are breakpoints the
    transient must step onto, and a constant source's only add a place to fail (ngspice
    stopped on "timestep too small" at the branch of such a source, zs_isolatch_1, typ)."""
    vals = points[1::2]
    return f"DC {fmt(vals[0])}" if all(x == vals[0] for x in vals) else _pwl(points)


def edge_deck(cell: str, ck: str, slew_ns: float, loads_pf: list, pin: str) -> str:
    """The latch opening arc from enable `pin` (see the module text); the enable's transition is
    the table's input transition, the data edges use the same ramp."""
    ar = arc_of(cell, pin)
    c = CORNERS[ck]
    d = Dut(cell)
    e, y = ar.pin, output_pin(cell)
    data = [p for p in input_pins(cell) if p != e]
    if len(data) != 1:
        raise ValueError(f"{cell}: the latch bench knows one data pin and one enable, not {data}")
    dp = data[0]
    v = c.vdd
    on = 0 if ar.edge == "fall" else 1          # enable level that makes the latch transparent
    von, voff = on * v, (1 - on) * v
    tr, c1, d1, o1, c2, d2, o2, tend = edge_times(slew_ns)
    en = [0, von, c1, von, c1 + tr, voff, o1, voff, o1 + tr, von, c2, von, c2 + tr, voff,
          o2, voff, o2 + tr, von]
    dd = [0, 0, d1, 0, d1 + tr, v, d2, v, d2 + tr, 0]
    lines = [header(c, [d], f"latch opening arc of {cell} (extracted): {e} {ar.edge} -> {y}, "
                            f"input transition {fmt(slew_ns)} ns, loads "
                            f"{', '.join(fmt(x) for x in loads_pf)} pF"), OPTIONS]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran {TSTEP} {fmt(tend)}"]
    vh, v20, v80 = v / 2, 0.2 * v, 0.8 * v
    # enable charge: its rising and its falling edge (closing c1 .. d1, opening o1 .. c2)
    w_close, w_open = (c1, d1), (o1, c2)
    w_rise, w_fall = (w_close, w_open) if on == 0 else (w_open, w_close)
    for j, cl in enumerate(loads_pf):
        lines += [f"Vdd{j} vdd{j} 0 {fmt(v)}", f"Ve{j} e{j} 0 {_pwl(en)}", f"Vd{j} d{j} 0 {_pwl(dd)}",
                  d.inst(f"X{j}", **{e: f"e{j}", dp: f"d{j}", y: f"y{j}", "VDD": f"vdd{j}",
                                     "VSS": "0"}),
                  f"Cl{j} y{j} 0 {fmt(cl * 1e-12)}"] + _nonempty(d.nodesets(f"X{j}", v))
        ctl += [f"meas tran dr{j} trig v(e{j}) val={fmt(vh)} {ar.edge}=1 targ v(y{j}) val={fmt(vh)} rise=1",
                f"meas tran df{j} trig v(e{j}) val={fmt(vh)} {ar.edge}=2 targ v(y{j}) val={fmt(vh)} fall=1",
                f"meas tran sf{j} trig v(y{j}) val={fmt(v80)} fall=1 targ v(y{j}) val={fmt(v20)} fall=1",
                f"meas tran sr{j} trig v(y{j}) val={fmt(v20)} rise=1 targ v(y{j}) val={fmt(v80)} rise=1",
                f"meas tran qr{j} integ i(vdd{j}) from={fmt(o1)} to={fmt(c2)}",
                f"meas tran qf{j} integ i(vdd{j}) from={fmt(o2)} to={fmt(tend)}",
                f"meas tran lr{j} avg i(vdd{j}) from={fmt(c2 - 1e-9)} to={fmt(c2)}",
                f"meas tran lf{j} avg i(vdd{j}) from={fmt(tend - 1e-9)} to={fmt(tend)}",
                f"meas tran cr{j} integ i(ve{j}) from={fmt(w_rise[0])} to={fmt(w_rise[1])}",
                f"meas tran cf{j} integ i(ve{j}) from={fmt(w_fall[0])} to={fmt(w_fall[1])}",
                f"meas tran y0{j} find v(y{j}) at={fmt(o1 - 1e-12)}",
                f"meas tran ya{j} find v(y{j}) at={fmt(c2 - 1e-12)}",
                f"meas tran y1{j} find v(y{j}) at={fmt(o2 - 1e-12)}",
                f"meas tran yb{j} find v(y{j}) at={fmt(tend - 1e-12)}",
                "echo RESULT " + " ".join(f"{k}{j} $&{k}{j}" for k in KEYS + ("y0", "y1"))]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _nonempty(*lines) -> list:
    return [x for x in lines if x]


class MeasureError(RuntimeError):
    pass


def timing_parse(cell: str, ck: str, slew_ns: float, loads_pf: list, r: dict,
                 pin: str | None = None) -> list:
    """Per load: dict of cell_rise, cell_fall, rise_transition, fall_transition (ns),
    rise_power, fall_power (pJ, internal), cin_rise, cin_fall (pF) of one arc."""
    ar = arc_of(cell, pin)
    v, vin = CORNERS[ck].vdd, in_high(cell, ck, ar.pin)
    up = bool(other_pin(cell)) and not ar.edge
    vo = out_high(cell, ck) if up else v      # the output's swing (an up-shifter's VDDH)
    if ar.edge:
        tr, c1, d1, o1, c2, d2, o2, tend = edge_times(slew_ns)
        w_rise, w_fall = (o1, c2), (o2, tend)
        first_rise = True
        vin = v
    else:
        tr, t2, tend = times(slew_ns)
        first_rise = ar.sense != "negative_unate"
        w1, w2 = (T1, t2), (t2, tend)
        w_rise, w_fall = (w1, w2) if first_rise else (w2, w1)
    out = []
    for j, cl in enumerate(loads_pf):
        keys = KEYS + (("y0", "y1") if ar.edge else ()) + (KEYS_UP if up else ())
        g = {k: r.get(f"{k}{j}", math.nan) for k in keys}
        bad = [k for k, x in g.items() if not (x == x)]
        if bad:
            raise MeasureError(f"{cell} {ar.pin} {ck} slew {slew_ns} load {cl}: measurement(s) {bad} failed")
        lo, hi = (g["ya"], g["yb"]) if not first_rise else (g["yb"], g["ya"])
        if not (lo < 0.02 * vo and hi > 0.98 * vo):
            raise MeasureError(f"{cell} {ar.pin} {ck} slew {slew_ns} load {cl}: output not settled "
                               f"({g['ya']:.3g} V, {g['yb']:.3g} V) within the {WINDOW * 1e9:g} ns window")
        if ar.edge and not (g["y0"] < 0.02 * v and g["y1"] > 0.98 * v):
            raise MeasureError(f"{cell} {ar.pin} {ck} slew {slew_ns} load {cl}: the closed latch did "
                               f"not hold ({g['y0']:.3g} V before opening to 1, {g['y1']:.3g} V "
                               "before opening to 0)")
        if ar.edge:
            q_rise, q_fall, l_rise, l_fall = g["qr"], g["qf"], g["lr"], g["lf"]
        elif first_rise:     # windows: qf/lf first (T1..t2), qr/lr second (t2..tend)
            q_rise, q_fall, l_rise, l_fall = g["qf"], g["qr"], g["lf"], g["lr"]
        else:
            q_rise, q_fall, l_rise, l_fall = g["qr"], g["qf"], g["lr"], g["lf"]
        e_fall = -v * q_fall + v * l_fall * (w_fall[1] - w_fall[0])     # J; l* are i(vdd) < 0
        e_rise = -v * q_rise + v * l_rise * (w_rise[1] - w_rise[0]) - cl * 1e-12 * vo * vo
        if up:     # the VDDH supply's share, in the same windows
            hq = {"f": g["hf"], "r": g["hr"]} if not first_rise else {"f": g["hr"], "r": g["hf"]}
            hl = {"f": g["mf"], "r": g["mr"]} if not first_rise else {"f": g["mr"], "r": g["mf"]}
            e_fall += -vo * hq["f"] + vo * hl["f"] * (w_fall[1] - w_fall[0])
            e_rise += -vo * hq["r"] + vo * hl["r"] * (w_rise[1] - w_rise[0])
        # the kit's convention: one rise + fall cycle's internal energy, split equally between
        # the two edges (its rise_power and fall_power agree within a few % in every entry); a
        # split by the window an edge's supply current falls in gives the falling edge a
        # negative share (its supply energy is under the leakage over its window)
        e_rise = e_fall = (e_rise + e_fall) / 2
        out.append({"cell_fall": g["df"] * 1e9, "cell_rise": g["dr"] * 1e9,
                    "fall_transition": g["sf"] * 1e9, "rise_transition": g["sr"] * 1e9,
                    "fall_power": e_fall * 1e12, "rise_power": e_rise * 1e12,
                    "cin_rise": abs(g["cr"]) / vin * 1e12, "cin_fall": abs(g["cf"]) / vin * 1e12})
    return out


# ------------------------------------------------------------------------ latch pins
def latch_pins(cell: str) -> tuple:
    """(data pin, enable pin, enable level that makes the latch transparent)."""
    en = [a for a in arcs(cell) if a.edge]
    if len(en) != 1 or len(input_pins(cell)) != 2:
        raise ValueError(f"{cell}: the latch benches know one data pin and one enable")
    e = en[0]
    dp = [p for p in input_pins(cell) if p != e.pin][0]
    return dp, e.pin, (0 if e.edge == "fall" else 1)


# ------------------------------------------------------------------------ leakage
LEAK_T = (5e-9, 10e-9, 0.9e-3, 1e-3)   # latch: close, data to its state, average from .. to
# control-language form. abstol 1e-15 A: with 1e-16 the 1 ms transient of zs_isolatch_1 stopped
# on "timestep too small" at typ, slow and fast (at the branch of a data source, when the other
# copies' edges forced tiny steps); at 1e-15 every corner runs and the power of every state
# equals the 1e-16 runs that finished (and gear integration) to six digits
LEAK_OPTIONS = "option reltol=1e-6 abstol=1e-15 vntol=1e-9"
LEAK_GUARD = 200e-9      # latch leakage: outputs must be still (< 5 % VDD p-p) over the 2nd half


def leak_deck(cell: str, ck: str) -> str:
    """Operating point per input state; P = sum over sources of V * I delivered (supply and
    input, so gate leakage through the input counts, as in the kit's Liberty). A level
    shifter's input is at its other domain's supply when high. A latch: leak_deck_latch."""
    from .bench import states
    if _bench_known(cell) and is_latch(cell):
        return leak_deck_latch(cell, ck)
    c = CORNERS[ck]
    d = Dut(cell)
    v = c.vdd
    if not d.kit or _bench_known(cell):
        pins = input_pins(cell)
    else:
        pins = [p for p in d.signal_pins if p == "A"]
    vin = in_high(cell, ck) if _bench_known(cell) else v
    lines = [header(c, [d], f"leakage of {cell} per input state"), f"Vdd vdd 0 {fmt(v)}", "Vss vss 0 0"]
    nets = {"VDD": "vdd", "VSS": "vss"}
    for p in d.signal_pins:
        if p in pins:
            lines.append(f"V{p.lower()} in_{p.lower()} 0 0")
            nets[p] = f"in_{p.lower()}"
        else:
            nets[p] = f"out_{p.lower()}"          # outputs left open
    lines += [d.inst("Xd", **nets), d.nodesets("Xd", v)]
    # an up-shifter's VDDH (the deck's other-domain source) delivers power too
    vddh = (f" - i({OTHER_SRC.lower()}) * {fmt(other_level(cell, ck))}"
            if _bench_known(cell) and other_pin(cell) else "")
    ctl = [".control", "set noaskquit", "set num_threads=1"]
    sts = leak_states(cell)
    for k, st in enumerate(sts):
        for p, val in st.items():
            ctl.append(f"alter V{p.lower()} dc = {fmt(val * vin)}")
        ctl += ["op", f"let p{k} = -i(vdd) * {fmt(v)}"
                + "".join(f" - i(v{p.lower()}) * v(in_{p.lower()})" for p in st) + vddh,
                f"let i{k} = -i(vdd)", f"echo RESULT p{k} $&p{k} i{k} $&i{k}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def leak_deck_latch(cell: str, ck: str) -> str:
    """Latch leakage per state (bench.full_states: transparent states, and each closed state
    with either held value): one copy per state with its own supply and input sources, in one
    transient. A holding copy starts transparent with the data at the value to hold, closes at
    LEAK_T[0] (100 ps edge), its data goes to the state's value at LEAK_T[1]; every copy's
    currents are averaged over LEAK_T[2]..LEAK_T[3] = 0.9..1 ms, with tight tolerances (abstol
    1e-16 A) so pA currents are resolved. The floating nodes of a closed latch settle by leakage
    over hundreds of µs (sg13g2_dlhq_1: a 50 ns average read twice the settled value); 1 ms and
    10 ms gave the same five digits at every corner. The output level is checked in every state;
    a short run first stops the deck if an output still moves after LEAK_GUARD."""
    c = CORNERS[ck]
    d = Dut(cell)
    v = c.vdd
    dp, e, on = latch_pins(cell)
    y = output_pin(cell)
    tc, td, ta, tb = LEAK_T
    te = 100e-12
    lines = [header(c, [d], f"leakage of {cell} per state (latch: transient, settled)"),
             "Vss vss 0 0"]
    # first a short run: an output still moving after the edges (a broken latch may oscillate,
    # which would take hours over 1 ms) stops the deck with RESULT unstable 1
    sts = leak_states(cell)
    ctl = [".control", "set noaskquit", "set num_threads=1", "option reltol=1e-4 trtol=1",
           f"tran 1n {fmt(LEAK_GUARD)}"]
    ctl += [f"meas tran pp{k} pp v(y{k}) from={fmt(LEAK_GUARD / 2)} to={fmt(LEAK_GUARD)}"
            for k in range(len(sts))]
    ctl += ["let unstable = " + " or ".join(f"(pp{k} gt {fmt(0.05 * v)})" for k in range(len(sts))),
            "if unstable", "echo RESULT unstable 1", "else", LEAK_OPTIONS, f"tran 1u {fmt(tb)}"]
    for k, st in enumerate(sts):
        held = y in st
        q = st[y] if held else None
        ev = [0, on * v, tc, on * v, tc + te, st[e] * v] if held else [0, st[e] * v]
        dv = [0, q * v, td, q * v, td + te, st[dp] * v] if held else [0, st[dp] * v]
        lines += [f"Vdd{k} vdd{k} 0 {fmt(v)}", f"Ve{k} e{k} 0 {_source(ev)}", f"Vd{k} d{k} 0 {_source(dv)}",
                  d.inst(f"X{k}", **{e: f"e{k}", dp: f"d{k}", y: f"y{k}", "VDD": f"vdd{k}",
                                     "VSS": "vss"})] + _nonempty(d.nodesets(f"X{k}", v))
        ctl += [f"meas tran idd{k} avg i(vdd{k}) from={fmt(ta)} to={fmt(tb)}",
                f"meas tran ie{k} avg i(ve{k}) from={fmt(ta)} to={fmt(tb)}",
                f"meas tran id{k} avg i(vd{k}) from={fmt(ta)} to={fmt(tb)}",
                f"meas tran y{k} find v(y{k}) at={fmt(tb)}",
                f"let p{k} = -idd{k} * {fmt(v)} - ie{k} * {fmt(st[e] * v)} - id{k} * {fmt(st[dp] * v)}",
                f"let i{k} = -idd{k}", f"echo RESULT p{k} $&p{k} i{k} $&i{k} y{k} $&y{k}"]
    ctl += ["end", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _bench_known(cell: str) -> bool:
    try:
        cdef(cell)
        return True
    except KeyError:
        return False


def leak_states(cell: str) -> list:
    """The leakage states of a cell (bench.full_states); an unknown kit cell: A = 0 / 1."""
    if _bench_known(cell):
        return full_states(cell) if input_pins(cell) else [{}]
    d = Dut(cell)
    return [{"A": 0}, {"A": 1}] if "A" in d.signal_pins else [{}]


def leak_parse(cell: str, r: dict, ck: str | None = None) -> list:
    """[(state, power W, I_VDD A)]; a latch's output level in each state is checked against
    the state (at the corner `ck`, or 0.5 VDD of typ when not given)."""
    out = []
    o = output_pin(cell) if _bench_known(cell) else ""
    v = CORNERS[ck or "typ"].vdd
    if r.get("unstable") == 1:
        raise MeasureError(f"{cell}: an output is not still {LEAK_GUARD * 1e9:g} ns after the "
                           "edges of the latch leakage bench (oscillating or not settling)")
    if r.get("_aborted"):
        raise MeasureError(f"{cell}: the leakage bench's simulation stopped early ({r['_aborted']})")
    for k, st in enumerate(leak_states(cell)):
        p, i = r.get(f"p{k}", math.nan), r.get(f"i{k}", math.nan)
        if not (p == p) or p <= 0:
            # a powered cell always draws some current: zero or less is a failed simulation
            raise MeasureError(f"{cell}: leakage state {st} failed (power {p!r} W)")
        if f"y{k}" in r:
            from .bench import evaluate
            want = evaluate(cell, st)
            yv = r[f"y{k}"]
            if not (yv == yv and ((yv > 0.9 * v) if want else (yv < 0.1 * v))):
                raise MeasureError(f"{cell}: leakage state {st}: {o} = {yv:.3g} V, not {want}")
        out.append((st, p, i))
    return out


# ------------------------------------------------------------------------ FO4
def fo4_deck(cell: str, ck: str) -> str:
    """A driver copy of the cell (ideal 20 ps input ramps) drives the cell under test, which
    drives four copies of itself; delay from the DUT input to its output, 50 % -> 50 %. One
    such chain per combinational arc (a latch: its data arc, transparent), the other inputs of
    every copy at the arc's non-controlling values. A level shifter: the ideal ramps (0 -> its
    input's high level) drive the DUT directly and it drives four kit sg13g2_inv_1 (an
    up-shifter: their input capacitance, and its output's 50 % is of VDDH)."""
    c = CORNERS[ck]
    d = Dut(cell)
    v = c.vdd
    outp = output_pin(cell) if _bench_known(cell) else [p for p in d.signal_pins if p != "A"][0]
    te, t1, t2, tend = 20e-12, 1e-9, 6e-9, 11e-9
    shift = _bench_known(cell) and getattr(cdef(cell), "shift", None) is not None
    up = shift and other_pin(cell) is not None      # an up-shifter: Y swings to VDDH
    chain = [a for a in arcs(cell) if not a.edge] if _bench_known(cell) else None
    chain = chain or [None]
    duts = [d] + ([Dut("sg13g2_inv_1")] if shift and not up else [])
    lines = [header(c, duts, f"FO4 delay of {cell}"), f"Vdd vdd 0 {fmt(v)}", "Vss vss 0 0"]
    ctl = [".control", "set noaskquit", "set num_threads=1", f"tran 10p {fmt(tend)}"]
    vh = fmt((out_high(cell, ck) if up else v) / 2)
    for n, ar in enumerate(chain):
        pin = ar.pin if ar else "A"
        sx = "" if n == 0 else f"_{pin.lower()}"
        side = {p: ("vdd" if val else "vss") for p, val in (ar.side if ar else ())}
        vin = in_high(cell, ck, pin) if shift else v
        lines.append(f"Vin{sx} in{sx} 0 PWL(0 0 {fmt(t1)} 0 {fmt(t1 + te)} {fmt(vin)} {fmt(t2)} "
                     f"{fmt(vin)} {fmt(t2 + te)} 0)")
        if shift:
            lines += [d.inst(f"Xdut{sx}", **{pin: f"in{sx}", outp: f"y{sx}"}, VDD="vdd", VSS="vss")]
            if up:       # four kit inv_1 inputs as a capacitor (bench.load_cap)
                lines.append(f"Cl{sx} y{sx} 0 {fmt(load_cap(ck, 4))}")
            else:
                lines += [duts[1].inst(f"Xl{i}{sx}", A=f"y{sx}", Y=f"n{i}{sx}", VDD="vdd", VSS="vss")
                          for i in range(4)]
            trig = f"in{sx}"
            vtrig = fmt(vin / 2)
        else:
            lines += [d.inst(f"Xdrv{sx}", **{pin: f"in{sx}", outp: f"a{sx}"}, **side, VDD="vdd", VSS="vss"),
                      d.inst(f"Xdut{sx}", **{pin: f"a{sx}", outp: f"y{sx}"}, **side, VDD="vdd", VSS="vss")]
            for i in range(4):
                lines.append(d.inst(f"Xl{i}{sx}", **{pin: f"y{sx}", outp: f"n{i}{sx}"}, **side,
                                    VDD="vdd", VSS="vss"))
            for i in ("drv", "dut", "l0", "l1", "l2", "l3"):
                ns = d.nodesets(f"X{i}{sx}", v)
                if ns:
                    lines.append(ns)
            trig, vtrig = f"a{sx}", vh
        ctl += [f"meas tran d1{sx} trig v({trig}) val={vtrig} cross=1 targ v(y{sx}) val={vh} cross=1",
                f"meas tran d2{sx} trig v({trig}) val={vtrig} cross=2 targ v(y{sx}) val={vh} cross=2",
                f"echo RESULT d1{sx} $&d1{sx} d2{sx} $&d2{sx}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + [OPTIONS] + ctl) + "\n"


def fo4_delays(r: dict) -> dict:
    """{arc suffix: (d1, d2) in s} of a FO4 run ('' is the first arc)."""
    out = {}
    for k in r:
        if k.startswith("d1"):
            sx = k[2:]
            out[sx] = (r[k], r.get("d2" + sx, math.nan))
    return out


def fo4_parse(r: dict) -> float:
    """Mean of the two edges' delays, ns, of the slowest arc (the only one of a 1-input cell)."""
    return max((a + b) / 2 for a, b in fo4_delays(r).values()) * 1e9


def fo4_worst(r: dict) -> float:
    """The slowest single edge over every arc, s (NaN if any failed)."""
    vals = [x for ab in fo4_delays(r).values() for x in ab]
    return max(vals) if all(x == x for x in vals) else math.nan
