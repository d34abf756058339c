# seastore build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/seastore.toml
PYTHON  ?= /usr/bin/python3

.PHONY: all deps test pattern signoff clean

all: seq layout

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/logic.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/power_account.mk

deps:
	@for tool in ngspice verilator iverilog vvp magic signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@$(PYTHON) -c 'import pytest, matplotlib' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-pytest python3-matplotlib; }

test: deps all
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro writing and reading the pattern at the typical corner
pattern: deps all
	signoff sim $(CONFIG) pattern --corner tt

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
