"""Cross-check the rule table (rules/sg13g2_rules.toml) against the kit's KLayout DRC decks.

    from zistack.ruledeck import check_rule_table
    problems = check_rule_table(TABLE, kit.drc_dir())   # [] when every entry is backed by the kit

A rule entry is backed when the deck it cites (under rule_decks/) checks that rule with the
table's value, in one of the kit's two deck styles:

* sg13g2_maximal.drc style: ``output("NAME", "... = VALUE")`` -- the value is the last number
  after ``=`` in the message;
* feol/beol style: ``.output('NAME', ...)`` plus ``drc_rules['NAME_with_dots_as_underscores']``
  in the same deck, the value coming from rule_decks/sg13g2_tech_default.json (``drc_rules``);
* beol/5_17_metaln.drc style (one loop over Metal2..Metal5): ``.output("M#{met_no}.SUB", ...)``
  plus ``drc_rules['Mn_SUB']``, for a table name ``M<n>.SUB`` with n in the deck's metal range;
* entries with ``deck_text``: that text appears verbatim in the deck.

A layer entry is backed when layers_def.drc defines ``VAR = get_polygons(L, D)`` (or
``labels(L, D)``), or, for sources written ``lyp:NAME``, when the kit's sg13g2.lyp has a layer
``<name>NAME</name>`` with ``<source>L/D</source>``.
"""
import json
import re
import tomllib
from pathlib import Path

TOL = 1e-9

_MAXIMAL_OUTPUT = re.compile(r'output\(\s*"(?P<name>[^"]+)"\s*,\s*"(?P<msg>[^"]*)"\s*\)')
_MSG_VALUE = re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*$")
_LAYER_DEF = re.compile(
    r"^\s*(?P<var>\w+)\s*=\s*(?:get_polygons|labels)\(\s*(?P<l>\d+)\s*,\s*(?P<d>\d+)\s*\)", re.M)
_LYP_PROPS = re.compile(r"<properties>(.*?)</properties>", re.S)
_LYP_NAME = re.compile(r"<name>(.*?)</name>", re.S)
_LYP_SOURCE = re.compile(r"<source>(.*?)</source>", re.S)


def _num(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def _same(a, b):
    return a is not None and b is not None and abs(float(a) - float(b)) <= TOL


def _maximal_values(text: str, name: str) -> list:
    """Values (None when the message has no '= number') of every output("name", ...) line."""
    vals = []
    for m in _MAXIMAL_OUTPUT.finditer(text):
        if m.group("name") == name:
            v = _MSG_VALUE.search(m.group("msg"))
            vals.append(float(v.group(1)) if v else None)
    return vals


def _check_rule(name: str, body: dict, decks: Path, tech_rules: dict, cache: dict) -> list:
    problems = []
    value = _num(body.get("value"))
    if value is None:
        return [f"rule {name}: value {body.get('value')!r} is not a number"]
    deck_rel = body.get("deck")
    if not deck_rel:
        return [f"rule {name}: no deck cited"]
    deck = decks / deck_rel
    if not deck.is_file():
        return [f"rule {name}: cited deck {deck_rel} does not exist under {decks}"]
    if deck not in cache:
        cache[deck] = deck.read_text(errors="replace")
    text = cache[deck]

    deck_text = body.get("deck_text")
    if deck_text:
        if deck_text not in text:
            problems.append(f"rule {name}: deck_text {deck_text!r} not found in {deck_rel}")
        # deck_text entries are checked by their text alone.
        return problems

    # maximal style
    vals = _maximal_values(text, name)
    if vals:
        if any(_same(v, value) for v in vals):
            return []
        return [f"rule {name}: table value {value} but {deck_rel} states "
                f"{', '.join('no value' if v is None else repr(v) for v in vals)}"]

    # feol/beol style
    out_re = re.compile(r"""\.output\(\s*(['"])""" + re.escape(name) + r"\1")
    if out_re.search(text):
        key = name.replace(".", "_")
        key_re = re.compile(r"""drc_rules\[\s*(['"])""" + re.escape(key) + r"\1\s*\]")
        if not key_re.search(text):
            return [f"rule {name}: {deck_rel} outputs it but does not read drc_rules['{key}']"]
        if key not in tech_rules:
            return [f"rule {name}: drc_rules key {key!r} missing from sg13g2_tech_default.json"]
        kit_val = _num(tech_rules[key])
        if not _same(kit_val, value):
            return [f"rule {name}: table value {value} but sg13g2_tech_default.json "
                    f"drc_rules[{key!r}] = {tech_rules[key]!r}"]
        return []

    # feol/beol style, one loop over the metal layers (beol/5_17_metaln.drc):
    # ``.output("M#{met_no}.a", ...)`` reading ``drc_rules['Mn_a']``, for met_no from
    # ``metal_start_index`` over the ``mets_lay`` list
    m = re.fullmatch(r"M(\d+)\.(\w+)", name)
    if m:
        n, sub = int(m.group(1)), m.group(2)
        tmpl_re = re.compile(r"""\.output\(\s*(['"])M#\{met_no\}\.""" + re.escape(sub) + r"\1")
        start = re.search(r"metal_start_index\s*=\s*(\d+)", text)
        mets = re.search(r"mets_lay\s*=\s*\[([^\]]*)\]", text)
        if tmpl_re.search(text) and start and mets:
            first, count = int(start.group(1)), len([x for x in mets.group(1).split(",") if x.strip()])
            if not first <= n < first + count:
                return [f"rule {name}: {deck_rel} checks Metal{first}..{first + count - 1} only"]
            key = f"Mn_{sub}"
            if not re.search(r"""drc_rules\[\s*(['"])""" + re.escape(key) + r"\1\s*\]", text):
                return [f"rule {name}: {deck_rel} outputs it but does not read drc_rules['{key}']"]
            if key not in tech_rules:
                return [f"rule {name}: drc_rules key {key!r} missing from sg13g2_tech_default.json"]
            if not _same(_num(tech_rules[key]), value):
                return [f"rule {name}: table value {value} but sg13g2_tech_default.json "
                        f"drc_rules[{key!r}] = {tech_rules[key]!r}"]
            return []

    return [f"rule {name}: {deck_rel} does not check this rule (no output for it)"]


def _lyp_layers(lyp: Path) -> dict:
    """name -> set of 'L/D' sources from a .lyp file."""
    found = {}
    for block in _LYP_PROPS.findall(lyp.read_text(errors="replace")):
        n = _LYP_NAME.search(block)
        s = _LYP_SOURCE.search(block)
        if n and s:
            src = s.group(1).strip().split("@")[0].strip()
            found.setdefault(n.group(1).strip(), set()).add(src)
    return found


def _check_layers(layers: dict, decks: Path, lyp: Path) -> list:
    problems = []
    layers_def = decks / "layers_def.drc"
    defs = {}
    if layers_def.is_file():
        for m in _LAYER_DEF.finditer(layers_def.read_text(errors="replace")):
            defs.setdefault(m.group("var"), set()).add((int(m.group("l")), int(m.group("d"))))
    lyp_layers = None
    for name, entry in layers.items():
        if not isinstance(entry, (list, tuple)) or len(entry) != 3:
            problems.append(f"layer {name}: entry {entry!r} is not [layer, datatype, source]")
            continue
        try:
            ld = (int(entry[0]), int(entry[1]))
        except (TypeError, ValueError):
            problems.append(f"layer {name}: {entry[:2]!r} are not integers")
            continue
        src = str(entry[2])
        if src.startswith("lyp:"):
            lname = src[4:]
            if lyp_layers is None:
                lyp_layers = _lyp_layers(lyp) if lyp.is_file() else {}
                if not lyp.is_file():
                    problems.append(f"layer {name}: layer properties file {lyp} missing")
            have = lyp_layers.get(lname)
            if not have:
                problems.append(f"layer {name}: no <name>{lname}</name> in {lyp.name}")
            elif f"{ld[0]}/{ld[1]}" not in have:
                problems.append(f"layer {name}: table {ld[0]}/{ld[1]} but {lyp.name} gives "
                                f"{lname} = {', '.join(sorted(have))}")
        else:
            if not layers_def.is_file():
                problems.append(f"layer {name}: {layers_def} missing")
                continue
            have = defs.get(src)
            if not have:
                problems.append(f"layer {name}: layers_def.drc defines no variable {src}")
            elif ld not in have:
                problems.append(f"layer {name}: table {ld[0]}/{ld[1]} but layers_def.drc has "
                                f"{src} = {', '.join(f'{l}/{d}' for l, d in sorted(have))}")
    return problems


def check_rule_table(table_path, kit_drc_dir) -> list:
    """Problems (strings naming the rule or layer) found comparing the table with the kit decks."""
    table_path = Path(table_path)
    kit_drc_dir = Path(kit_drc_dir)
    decks = kit_drc_dir / "rule_decks"
    lyp = kit_drc_dir.parent / "sg13g2.lyp"   # libs.tech/klayout/tech/sg13g2.lyp
    with open(table_path, "rb") as f:
        data = tomllib.load(f)
    problems = []
    tech_json = decks / "sg13g2_tech_default.json"
    tech_rules = {}
    if tech_json.is_file():
        tech_rules = json.loads(tech_json.read_text()).get("drc_rules", {})
    else:
        problems.append(f"{tech_json} missing; feol/beol rule values cannot be checked")
    cache = {}
    for name, body in data.get("rules", {}).items():
        problems += _check_rule(name, body, decks, tech_rules, cache)
    problems += _check_layers(data.get("layers", {}), decks, lyp)
    return problems
