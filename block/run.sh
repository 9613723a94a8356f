#!/usr/bin/env bash
# zs_block flow: ORFS synth .. finish (each stage timed), kit DRC, kit LVS, Icarus gate-level
# simulation, OpenSTA; writes build/block/results.json and reports/block.md.
# Usage: block/run.sh [--cores N] [--views DIR] [--work DIR] [--checks-only]
# Needs FLOW_HOME (ORFS flow/), PDK_ROOT, PYTHON_EXE (kit scripts), `make layout` done and
# lib/ views present. Exit 0 only if every check passes.
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
PY=${PY:-.venv/bin/python}
[ -x "$PY" ] || PY=python3
exec "$PY" -m zistack.block "$@"
