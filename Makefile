# ------------------------------------------------------------------------
# Makefile   build the cells, run the tests, run signoff
# ------------------------------------------------------------------------
# make setup        tools and the package (.ci/setup)
# make cells        place and draw every cell, then write its LEF in build/lef
# make char         extract and characterise them: build/lib, build/verilog
# make test         the tests (python3 -m pytest -q tests)
# make signoff      the cells and their views, then signoff run
# make kit-storage  the checker on the kit's sg13g2_dfrbpq_1 with its storage pairs
#
# make -j N cells places the cells side by side; each solve has one worker.
# make cells CELLS=hdffg rebuilds one cell, as a fault's build does.

CELLS = hai22_1 hnor4_1 hdffg
RULES = hard.yaml

# asg lies where pip put its scripts, which a pyenv shim may not cover yet.
export PATH := $(shell python3 -c 'import sysconfig; print(sysconfig.get_path("scripts"))' 2>/dev/null):$(PATH)

.PHONY: setup cells char test signoff kit-storage $(CELLS:%=place-%) $(CELLS:%=lef-%)

setup:
	bash .ci/setup

# ---- cells ---------------------------------------------------------------

# Every cell is placed before any LEF is written. Both steps always run,
# since the generator's sources, not only the schematic, decide the GDS.
# The LEF goes to build/lef; signoff's rebuilt check compares it with lef/.
cells: $(CELLS:%=lef-%)

$(CELLS:%=place-%): place-%:
	asg place $* --rules $(RULES)

$(CELLS:%=lef-%): lef-%: $(CELLS:%=place-%)
	asg lef $*

# ---- views ---------------------------------------------------------------

# One ngspice run a worker, as many workers as nproc gives.
char: cells
	asg char

# ---- tests and sign-off --------------------------------------------------

test:
	python3 -m pytest -q tests

signoff: char
	signoff run signoff/assuredgates.toml

# ---- kit flop ------------------------------------------------------------

# The kit's flop is measured with hard.yaml and the storage pairs of
# doc/kit_storage_nodes.yaml. The checker exits with 1 on it, since the
# kit breaks every rule of hard.yaml.
KIT_FLOP    = sg13g2_dfrbpq_1
KIT_RULES   = build/hard/kit_rules.yaml
KIT_REPORT  = build/hard/kit/$(KIT_FLOP).json
KIT_SPICE   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

define KIT_RULES_SCRIPT
from pathlib import Path
import yaml

# rules with the kit's pairs
rules = yaml.safe_load(Path("$(RULES)").read_text())
kit = yaml.safe_load(Path("doc/kit_storage_nodes.yaml").read_text())
rules["storage_nodes"] = {**(rules["storage_nodes"] or {}), **kit["storage_nodes"]}
out = Path("$(KIT_RULES)")
out.parent.mkdir(parents=True, exist_ok=True)
out.write_text(yaml.safe_dump(rules, sort_keys=False))

# Write the flop's subcircuit to cells/ beside the rules, where the checker
# looks for a schematic.
kept, inside = [], False
for line in Path("$(KIT_SPICE)").read_text().splitlines():
    words = line.split()
    inside = inside or words[:2] == [".subckt", "$(KIT_FLOP)"]
    if inside:
        kept.append(line)
    if inside and words[:1] == [".ends"]:
        break
schematic = out.parent / "cells" / "$(KIT_FLOP).spice"
schematic.parent.mkdir(exist_ok=True)
schematic.write_text("\n".join(kept) + "\n")
endef

define KIT_PAIRS_SCRIPT
import json

storage = json.load(open("$(KIT_REPORT)"))["storage_spacing"]
for pair in storage["pairs"]:
    print("kit-storage: %-11s %.3f um" % ("-".join(pair["pair"]), pair["distance_um"]))
print("kit-storage: worst pair %s at %.3f um against %.2f um" %
      ("-".join(storage["place"]["pair"]), storage["worst_um"], storage["limit_um"]))
endef

export KIT_RULES_SCRIPT KIT_PAIRS_SCRIPT

kit-storage:
	@test -n "$(PDK_ROOT)" || { echo "make kit-storage: PDK_ROOT is not set" >&2; exit 2; }
	python3 -c "$$KIT_RULES_SCRIPT"
	rm -f $(KIT_REPORT)
	asg harden --kit $(KIT_FLOP) --rules $(KIT_RULES); status=$$?; \
	if [ -f $(KIT_REPORT) ]; then python3 -c "$$KIT_PAIRS_SCRIPT"; fi; \
	exit $$status
