# ------------------------------------------------------------------------
# Makefile   build the cells, run the tests, run signoff
# ------------------------------------------------------------------------
# make setup      tools and the package (.ci/setup)
# make cells      place and draw every cell, then write its LEF in build/lef
# make char       extract and characterise them: build/lib, build/verilog
# make test       the tests (python3 -m pytest -q tests)
# make signoff    the cells and their views, then signoff run
#
# make -j N cells places the cells side by side; each solve has one worker.
# make cells CELLS=hdffg rebuilds one cell, as a fault's build does.

CELLS = hai22_1 hnor4_1 hdffg
RULES = hard.yaml

# asg lies where pip put its scripts, which a pyenv shim may not cover yet.
export PATH := $(shell python3 -c 'import sysconfig; print(sysconfig.get_path("scripts"))' 2>/dev/null):$(PATH)

.PHONY: setup cells char test signoff $(CELLS:%=place-%) $(CELLS:%=lef-%)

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
