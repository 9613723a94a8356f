"""The row template measured from the kit's sg13g2_stdcell (rules/sg13g2_template.json).

Written by rules/measure_kit.py; every value is a measurement of the kit's cells, in µm.

    from zistack.template import T
    T.cell_height  -> 3.78
"""
import json

from . import ROOT

TEMPLATE = ROOT / "rules" / "sg13g2_template.json"


class Template:
    def __init__(self, path=TEMPLATE):
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run `make template` to measure the kit")
        self.path = path
        self.data = json.loads(path.read_text())

    def __getattr__(self, key):
        try:
            return self.data[key]
        except KeyError:
            raise AttributeError(f"template value {key!r} is not in {self.path}") from None


T = Template()
