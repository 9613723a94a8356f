# zistack — one command per stage. `make` builds and verifies every reference cell;
# `make test` runs the test suite. Both set up the Python venv by themselves.
SHELL  := /bin/bash
PY     := .venv/bin/python
export TMPDIR := /tmp
export PDK := ihp-sg13g2
JOBS   ?= $(shell nproc)
SUB    := $(MAKE) --no-print-directory -j$(JOBS)
B      := build
# cell list from the catalogue (evaluated once the venv exists)
CELLS   = $(shell $(PY) -m zistack.cells)

# run a stage and print its wall time: $(call timed,NAME,COMMAND)
timed = t0=$$(date +%s.%N); $(2); rc=$$?; \
	printf '[time] %-8s %6.1f s\n' '$(1)' "$$(awk "BEGIN{print $$(date +%s.%N) - $$t0}")" | tee -a $(B)/times.txt; exit $$rc

.PHONY: all venv layout drc lvs xor abut verify summary test template clean help
all: venv
	@mkdir -p $(B); : > $(B)/times.txt
	@$(call timed,layout,$(SUB) layout)
	@$(call timed,drc,$(SUB) drc)
	@$(call timed,lvs,$(SUB) lvs)
	@$(call timed,xor,$(SUB) xor)
	@$(call timed,abut,$(SUB) abut)
	@$(SUB) summary

help:
	@echo "make          build every reference cell and verify it (DRC, LVS, XOR, abutment), print a summary"
	@echo "make test     the same, then the test suite (pytest)"
	@echo "make layout|drc|lvs|xor|abut|summary   one stage;  make template   re-measure the kit"

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

GDS     = $(addprefix $(B)/gds/,$(addsuffix .gds,$(CELLS)))
layout: $(GDS)

drc: $(addprefix $(B)/verify/,$(addsuffix .drc.json,$(CELLS)))
lvs: $(addprefix $(B)/verify/,$(addsuffix .lvs.json,$(CELLS)))
xor: $(addprefix $(B)/verify/,$(addsuffix .xor.json,$(CELLS)))
$(B)/verify/%.drc.json: $(B)/gds/%.gds
	@$(PY) -m zistack.verify.check drc $*
$(B)/verify/%.lvs.json: $(B)/gds/%.gds schematics/%.cdl
	@$(PY) -m zistack.verify.check lvs $*
$(B)/verify/%.xor.json: $(B)/gds/%.gds
	@$(PY) -m zistack.verify.check xor $*
$(B)/gds/%.gds: zistack/*.py zistack/cells/*.py rules/*
	@$(PY) -m zistack.build $*

abut: $(B)/verify/zs_abut.drc.json
$(B)/verify/zs_abut.drc.json: $(GDS)
	@$(PY) -m zistack.verify.abutment

verify: drc lvs xor abut

summary: venv
	@$(PY) -m zistack.verify.summary

test: all
	@$(call timed,pytest,$(PY) -m pytest -q tests)

template: venv
	$(PY) rules/measure_kit.py

clean:
	rm -rf $(B)
