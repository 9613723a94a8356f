"""The rule table (rules/sg13g2_rules.toml), read once.

    from zistack.rules import R
    R["Cnt.a"]          -> 0.16   (value in µm, or µm² for areas)
    R.layer("Activ")    -> (1, 0)
"""
import tomllib
from dataclasses import dataclass

from . import ROOT

TABLE = ROOT / "rules" / "sg13g2_rules.toml"


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    kind: str
    deck: str
    section: str
    note: str = ""
    deck_text: str = ""


class RuleTable:
    def __init__(self, path=TABLE):
        with open(path, "rb") as f:
            data = tomllib.load(f)
        self.path = path
        self.rules = {name: Rule(name=name, **{k: v for k, v in body.items()})
                      for name, body in data["rules"].items()}
        self.layers = {name: (int(v[0]), int(v[1])) for name, v in data["layers"].items()}
        self.layer_sources = {name: v[2] for name, v in data["layers"].items()}

    def __getitem__(self, name: str) -> float:
        try:
            return float(self.rules[name].value)
        except KeyError:
            raise KeyError(f"rule {name!r} is not in the rule table {self.path}") from None

    def layer(self, name: str) -> tuple:
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"layer {name!r} is not in the rule table {self.path}") from None


R = RuleTable()
