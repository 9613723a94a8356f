"""The rule table must be backed, value by value, by the kit's own DRC decks."""
import re

import pytest

from zistack import kit
from zistack.rules import TABLE
from zistack.ruledeck import check_rule_table


@pytest.fixture(scope="module")
def drc():
    try:
        return kit.drc_dir()
    except kit.KitError as e:
        pytest.fail(f"the kit is required: {e}")


def _damaged(tmp_path, pattern, repl):
    text = TABLE.read_text()
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"damage pattern {pattern!r} did not match the table"
    p = tmp_path / "damaged.toml"
    p.write_text(new)
    return p


def _names(problems, name):
    return [p for p in problems if name in p]


def test_real_table_is_backed_by_the_kit(drc):
    assert check_rule_table(TABLE, drc) == []


def test_changed_value_feol_beol_style(drc, tmp_path):
    p = _damaged(tmp_path, r'(\[rules\."M1\.b"\]\nvalue = )0\.18', r"\g<1>0.17")
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "M1.b"), probs


def test_changed_value_maximal_style(drc, tmp_path):
    p = _damaged(tmp_path, r'(\[rules\."pSD\.k"\]\nvalue = )0\.25', r"\g<1>0.26")
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "pSD.k"), probs


def test_unknown_rule_name(drc, tmp_path):
    p = _damaged(tmp_path, r'^\[rules\."M1\.a"\]', '[rules."M1.zz"]')
    probs = check_rule_table(p, drc)
    assert _names(probs, "M1.zz"), probs


def test_unknown_maximal_rule_name(drc, tmp_path):
    p = _damaged(tmp_path, r'^\[rules\."NW\.a"\]', '[rules."NW.zz"]')
    probs = check_rule_table(p, drc)
    assert _names(probs, "NW.zz"), probs


def test_wrong_deck_file(drc, tmp_path):
    # Gat.b is checked in feol/5_8_gatpoly.drc, not in the Activ deck
    p = _damaged(tmp_path, r'(\[rules\."Gat\.b"\]\nvalue = 0\.18\nkind = "space"\ndeck = )"feol/5_8_gatpoly\.drc"',
                 r'\g<1>"feol/5_5_activ.drc"')
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "Gat.b"), probs


def test_missing_deck_file(drc, tmp_path):
    p = _damaged(tmp_path, r'(\[rules\."Act\.a"\]\nvalue = 0\.15\nkind = "width"\ndeck = )"feol/5_5_activ\.drc"',
                 r'\g<1>"feol/5_5_nosuch.drc"')
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "Act.a"), probs


def test_deck_text_missing(drc, tmp_path):
    p = _damaged(tmp_path, r'deck_text = "GRID = 5\.nm"', 'deck_text = "GRID = 10.nm"')
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "grid"), probs


def test_wrong_layer_number(drc, tmp_path):
    p = _damaged(tmp_path, r'^Metal1 +=\s*\[8, 0,', "Metal1      = [8, 1,")
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "Metal1"), probs


def test_wrong_lyp_layer(drc, tmp_path):
    p = _damaged(tmp_path, r'^prBoundary += \[189, 4,', "prBoundary  = [189, 0,")
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "prBoundary"), probs


def test_changed_value_metaln_loop_style(drc, tmp_path):
    # M2.a is checked inside beol/5_17_metaln.drc's loop over Metal2..Metal5 (drc_rules['Mn_a'])
    p = _damaged(tmp_path, r'(\[rules\."M2\.a"\]\nvalue = )0\.2', r"\g<1>0.19")
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "M2.a"), probs


def test_metaln_loop_outside_its_metals(drc, tmp_path):
    p = _damaged(tmp_path, r'^\[rules\."M2\.b"\]', '[rules."M7.b"]')
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "M7.b"), probs
    p = _damaged(tmp_path, r'^\[rules\."M2\.b"\]', '[rules."M2.zz"]')
    probs = check_rule_table(p, drc)
    assert len(probs) == 1 and _names(probs, "M2.zz"), probs
