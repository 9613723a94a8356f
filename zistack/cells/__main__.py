"""python -m zistack.cells: print every cell name (the Makefile's cell list)."""
from . import CELLS

print(" ".join(sorted(CELLS)))
