# wuchop: every step a target. A designer runs `make size`, `make drc`, `make lvs`, `make pex`, `make sim`.
#   make              the whole flow on the shipped configuration (ecg-lead): gm/ID tables, sizing
#                     (closed by simulation), every gate, then the spec tables (three corners,
#                     Monte Carlo, post-layout)
#   make test         the test suite (what CI runs); ends with "N passed, N failed"
#   CONFIG=configs/X.cfg  another chip;  RUN=name  another run folder build/name (default: chip)
CONFIG ?= configs/ecg-lead.cfg
RUN    ?= $(basename $(notdir $(CONFIG)))
W      := tclsh bin/wuchop
A      := -config $(CONFIG) -run $(RUN)
B      := build/$(RUN)
NPROC  := $(shell nproc 2>/dev/null || echo 2)
# the gm/ID table sets (kit section and temperature): the core's spec corners and the bias's
GMID_SETS = $(shell $(W) gmid-sets $(A))
GMID_FILES = $(addprefix $(B)/gmid/,$(addsuffix .tcl,$(GMID_SETS)))
DESIGN := $(B)/size/design.cfg

.PHONY: all setup tools check kitcheck gmid size sch sim ccia layout drc lvs pex postsim xcheck spec readme unmet release png test clean ripple ripple-cases ripple-docs
all: spec

# a fresh machine: the Debian packages wuchop uses (installed when missing), then `tools`
setup:
	@bash tools/setup.sh

tools:
	@tclsh tools/check_tools.tcl

check: tools
	$(W) check $(A)

# the kit check (kit truth): every kit resistor the design draws, as a lone strip at -40/27/85 C
# as the flow simulates it (temperature-true), against the TC its model card declares, at the
# core table's corner pairs and both TC readings (build/RUN/kit/check.txt); run with the tables
kitcheck: check
	$(W) kitcheck $(A)

# the gm/ID tables: one ngspice process (one model load) per kit section and temperature, as
# many at once as the machine has cores; each table is checked by single devices sized from it
gmid: kitcheck
	@$(MAKE) --no-print-directory -j$(NPROC) $(GMID_FILES)

$(B)/gmid/%.tcl: $(CONFIG) lib/wuchop/gmid.tcl
	$(W) gmid $(A) -table $*

# the sizer: targets and tables to every device (build/RUN/size/design.cfg, report.txt), closed
# by simulating the sized core with its bias at the spec's corners
size: gmid
	@$(MAKE) --no-print-directory $(DESIGN)

$(DESIGN): $(CONFIG) $(GMID_FILES) $(wildcard lib/wuchop/*.tcl) $(wildcard spec/*.tcl) $(wildcard cells/*/cell.tcl)
	$(W) size $(A)

sch: size
	$(W) schematic $(A)

sim: sch
	$(W) sim $(A) -runs "tt ss ff mc"

# the whole CCIA: every cell of the configuration written and netlisted (xschem, hierarchical:
# build/RUN/sch/ccia), then every cell's benches and the top's at the chip's corner pairs, each
# holding its .op against the core bench's (so after sim)
ccia: sim
	$(W) ccia $(A)

layout: size
	$(W) layout $(A)

drc: layout
	$(W) drc $(A)

lvs: layout sch
	$(W) lvs $(A)

pex: layout
	$(W) pex $(A)

postsim: pex
	$(W) sim $(A) -runs post -netlist $(B)/pex/ota1.spice

# every figure measured a second time by another method (lib/wuchop/xcheck.tcl), in every run
xcheck: sim ccia postsim
	$(W) xcheck $(A) -netlist $(B)/pex/ota1.spice

# spec waits for every gate: a DRC or LVS failure stops the flow before the table. It holds every
# row of the tables and every item the specification names (lib/wuchop/specification.tcl: the
# ripple model's own gate is `make ripple`), and prints the unmet list.
spec: sim ccia drc lvs postsim xcheck ripple
	$(W) spec $(A)

# the README's figures from this run (the spec tables' summaries, the sized design, the unmet
# list), written between its markers: nothing in the README is typed from a run by hand
readme: spec
	$(W) readme $(A)

# the unmet list (spec/unmet.txt) grouped by kind with counts, as CI prints it
unmet:
	@$(W) unmet -config $(CONFIG)

# a release: the whole flow and its spec check, then refused while the unmet list holds anything
# but rows out of reach; writes spec/release.txt (commit it: from then on a miss fails CI)
release: spec
	$(W) release -config $(CONFIG)

# a picture of the layout (KLayout's Python: $PYTHON_EXE, else python3)
PY ?= $(or $(PYTHON_EXE),python3)
png: layout
	$(PY) tools/layout_png.py $(B)/layout/ota1.gds $(B)/layout/ota1.png

# the ripple model against the linear macromodel: the specification's three sweeps and the
# prototype of Lin, Wang, Bermak, "Analysis of Output Ripple Shape and Amplitude in Chopper
# Instrumentation Amplifier", Section III (tests/cases/ripple, written by ripple-cases);
# ripple-docs also rewrites docs/ripple.md, the plots docs/ripple-*.png and the README's sweep
# tables.
ripple-cases:
	$(W) ripple-cases

ripple:
	$(W) ripple-sweeps -run $(RUN)

ripple-docs:
	$(W) ripple-sweeps -run ripple-docs -docs docs -readme README.md

test: tools
	tclsh tests/run.tcl

clean:
	rm -rf build
