"""Verification of drawn cells with the kit's own decks.

    drc.run_drc     kit KLayout DRC (full rule set) -> DrcResult
    lvs.run_lvs     kit KLayout LVS against a CDL    -> LvsResult
    xor.kit_twins   names of kit cells our cell is a copy of (should be [])
    abut.build_abutment_gds   abutment/placement test array for DRC
"""


class VerifyError(RuntimeError):
    """A verification tool could not give a trustworthy verdict."""
