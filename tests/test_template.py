"""rules/sg13g2_template.json must be exactly what rules/measure_kit.py measures from the kit."""
import importlib.util
import json
import re

import pytest

from zistack import ROOT, kit
from zistack.template import TEMPLATE


def _load_measure_kit():
    spec = importlib.util.spec_from_file_location("measure_kit", ROOT / "rules" / "measure_kit.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mk = _load_measure_kit()


@pytest.fixture(scope="module")
def measured():
    try:
        kit.kit_root()
    except kit.KitError as e:
        pytest.fail(f"the kit is required: {e}")
    return mk.measure()


@pytest.fixture(scope="module")
def committed():
    return json.loads(TEMPLATE.read_text())


def test_committed_template_matches_measurement(measured, committed):
    assert mk._diff(committed, measured) == []
    assert committed == measured


def test_committed_file_is_the_scripts_output(measured):
    # byte-for-byte, so `python rules/measure_kit.py` reports "unchanged"
    assert TEMPLATE.read_text() == mk.dumps(measured)


def test_rails_centred_on_cell_edges(committed):
    t = committed
    h, w = t["cell_height"], t["rail_width"]
    assert t["vss_rail_y"] == [round(-w / 2, 3), round(w / 2, 3)]
    assert t["vdd_rail_y"] == [round(h - w / 2, 3), round(h + w / 2, 3)]
    assert t["rail_width_cells"] == t["cell_count"]


def test_taps_sit_under_their_rails(committed):
    t = committed
    for strip, cont, rail in (("ptap_activ_y", "tap_cont_y_vss", "vss_rail_y"),
                              ("ntap_activ_y", "tap_cont_y_vdd", "vdd_rail_y")):
        s, c, r = t[strip], t[cont], t[rail]
        assert r[0] <= s[0] < c[0] < c[1] < s[1] <= r[1], (strip, s, c, r)
    assert t["psd_tap_y"][0] < t["ptap_activ_y"][0] and t["ptap_activ_y"][1] < t["psd_tap_y"][1]
    assert t["nwell_y"][1] > t["ntap_activ_y"][1]
    assert t["n_activ_y_max"] < t["nwell_y"][0] < t["p_activ_y_min"]


def test_site_width_divides_every_kit_cell_width(committed):
    try:
        lef = kit.stdcell_lef()
    except kit.KitError as e:
        pytest.fail(f"the kit is required: {e}")
    (sw, sh), macros = mk._parse_lef(lef)
    assert sw == committed["site_width"] and sh == committed["cell_height"]
    assert len(macros) == committed["cell_count"]
    site = round(committed["site_width"] * 1000)
    for name, (w, h) in macros.items():
        assert round(w * 1000) % site == 0, f"{name}: width {w} is not a multiple of {sw}"
        assert h == committed["cell_height"], name


def test_cell_counts_are_within_the_library(committed):
    n = committed["cell_count"]
    for k, v in committed.items():
        if k.endswith("_cells"):
            assert 0 < v <= n, k
            assert k[:-len("_cells")] in committed, k


def test_values_are_rounded_to_nm(committed):
    for k, v in committed.items():
        for x in (v if isinstance(v, list) else [v]):
            if isinstance(x, float):
                assert x == round(x, 3), (k, x)


def test_refuses_to_overwrite_a_different_file(tmp_path, measured, monkeypatch, capsys):
    monkeypatch.setattr(mk, "measure", lambda *a, **k: measured)
    out = tmp_path / "t.json"
    out.write_text('{"site_width": 0.5}\n')
    assert mk.main(["--out", str(out)]) == 1
    assert out.read_text() == '{"site_width": 0.5}\n'
    assert re.search(r"site_width: 0\.5 -> 0\.48", capsys.readouterr().out)
    assert mk.main(["--out", str(out), "--force"]) == 0
    assert json.loads(out.read_text()) == measured
    assert mk.main(["--out", str(out)]) == 0
