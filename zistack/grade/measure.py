"""Electrical checks after extraction (filled in from zistack.char)."""
from ..verify import VerifyError


def logic(ctx):
    raise VerifyError("logic check not wired yet")


def delay(ctx):
    raise VerifyError("delay check not wired yet")


def leakage(ctx):
    raise VerifyError("leakage check not wired yet")


def preset(ctx):
    raise VerifyError("preset check not wired yet")
