"""zs_lsdn_1 (3.3 V -> 1.2 V down-shifter) measured on its extracted netlist at the typical corner
(zistack.char.shifter): mos_tt (LV and HV models), 25 °C, VDD 1.20 V, A from a 3.30 V or a 1.20 V
driver. Prerequisites (PDK_ROOT, ngspice, python3.12 for the extraction) are required: a missing
one fails."""
import math

import pytest

from zistack import BUILD
from zistack.char import shifter

VDD = 1.20


@pytest.fixture(scope="module")
def typ():
    res = shifter.run(["typ"], workers=4, quiet=True, run_dir=BUILD / "char" / "test_shifter")
    return res


def test_corner_models(typ):
    """Every deck loads the LV and the HV MOS corner of the same section."""
    for name, libs in typ["model_libs"].items():
        assert ("cornerMOSlv.lib", "mos_tt") in libs, name
        assert ("cornerMOShv.lib", "mos_tt") in libs, name
    c = typ["corners"]["typ"]
    assert c["vdd"] == VDD and c["temp_C"] == 25
    assert c["in_high"] == {"hv": 3.3, "lv": VDD}


@pytest.mark.parametrize("dom", shifter.DOMAINS)
def test_transient_follows_and_delays(typ, dom):
    d = typ["corners"]["typ"]["delay"][dom]
    # Y = A: low before A rises, high while A is high, low again after A falls
    assert d["y_before_V"] < 0.1 * VDD
    assert d["y_high_V"] > 0.9 * VDD
    assert d["y_after_V"] < 0.1 * VDD
    for k in ("tplh_ps", "tphl_ps", "y_rise_20_80_ps", "y_fall_80_20_ps"):
        v = d[k]
        assert v is not None and math.isfinite(v) and v > 0, (k, v)
    # both edges complete well inside the 3 ns the input is held
    assert d["tplh_ps"] < 3000 and d["tphl_ps"] < 3000


def test_leakage_states(typ):
    lk = typ["corners"]["typ"]["leakage"]
    assert lk["a0"]["Y_V"] < 0.1 * VDD
    assert lk["ahv"]["Y_V"] > 0.9 * VDD and lk["alv"]["Y_V"] > 0.9 * VDD
    for s, x in lk.items():
        assert x["P_pW"] is not None and 0 < x["P_pW"] < 1e4, (s, x)     # pW, not a DC path
        # A drives only thick-oxide gates: no measurable gate current even at 3.3 V
        assert abs(x["I_A_pA"]) < 1.0, (s, x)
    # a 1.2 V high leaves no static current path in the HV input stage: the 1.2 V driver costs
    # at most a small factor over the 3.3 V high (a half-on stack would draw nA-uA)
    assert lk["alv"]["P_pW"] < 2 * lk["ahv"]["P_pW"]


def test_input_levels(typ):
    dc = typ["corners"]["typ"]["dc"]
    vil, vm, vih = dc["vil_V"], dc["vm_up_V"], dc["vih_V"]
    assert all(v is not None and math.isfinite(v) for v in (vil, vm, vih, dc["vm_down_V"]))
    assert 0 < vil <= vm <= vih
    # the shifter accepts a 1.2 V-domain high as well as the 3.3 V one
    assert vih < VDD < 3.3
    assert dc["y_at_0_V"] < 0.1 * VDD and dc["y_at_high_V"] > 0.9 * VDD
    # no feedback in the cell: the same threshold up and down (within two sweep steps)
    assert abs(dc["vm_up_V"] - dc["vm_down_V"]) <= 2 * typ["dc_step_V"]
