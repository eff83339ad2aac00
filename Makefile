# kimo: build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/kimo.toml
BUFFER_CONFIG = signoff/kimo_buffer.toml
LIMITS = signoff/kimo.limits.toml
# the specification's corners, read from the locked limits file
CORNERS = $(shell $(PYTHON) tools/gmid.py --list-corners --limits $(LIMITS))
RTL_BUILD = build/rtl
IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale
# The wrapper goes first: its timescale carries over to the product RTL, which has none.
SEQUENCER_COSIM_SOURCES = benches/cosim/kimo_sequencer_cosim.sv rtl/kimo_sequencer.sv

.PHONY: all build tables sequencer sequencer-demo pytest signoff check line blocks clean study-paper-gating

all: build

build: tables sequencer layout

# sizing tables
tables: $(foreach corner,$(CORNERS),build/gmid/nfet_g5v0d10v5_$(corner).csv)
	@test -n "$(CORNERS)" || { echo "tables: no corners read from $(LIMITS)" >&2; exit 1; }

build/gmid/nfet_g5v0d10v5_%.csv: tools/gmid.py $(LIMITS)
	$(PYTHON) tools/gmid.py --limits $(LIMITS) --corner $* --out build/gmid

doc/gmid.png: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner tt --out build/gmid --plot $@

# sequencer: Icarus model for d_cosim, demo deck
sequencer: $(RTL_BUILD)/kimo_sequencer.vvp

$(RTL_BUILD)/kimo_sequencer.vvp: $(SEQUENCER_COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s kimo_sequencer_cosim -o $@ $(SEQUENCER_COSIM_SOURCES)

sequencer-demo: $(RTL_BUILD)/kimo_sequencer.vvp
	ngspice -b benches/cosim/sequencer_demo.sp

# self-checking bench and reset test in Icarus, into build/sequencer
.PHONY: sequencer-bench
sequencer-bench:
	SIGNOFF_DIR= bash benches/sequencer/run.sh

# tests and sign-off
pytest: build
	$(PYTHON) -m pytest -q tests

# each run folder gets the commit that made it (tools/run_commit.py), which make
# readme requires; a tree with uncommitted changes is run but not recorded
signoff: build
	$(PYTHON) tools/run_commit.py --out build/signoff/kimo_buffer -- $(SIGNOFF) run $(BUFFER_CONFIG)
	$(PYTHON) tools/run_commit.py --out build/signoff/kimo -- $(SIGNOFF) run $(CONFIG)

check: pytest signoff

# the line sequence at the typical corner
line: sequencer layout
	$(SIGNOFF) sim $(CONFIG) line --corner tt

# the offset row on the schematic at tt, beside the extracted figure in the README
.PHONY: offset-schematic
offset-schematic:
	$(PYTHON) tools/run_commit.py --out build/offset_schematic -- \
		$(SIGNOFF) sim $(CONFIG) offset --corner tt --schematic --out build/offset_schematic

# the README's results tables from the sign-off's run folders (after make
# signoff and make offset-schematic)
.PHONY: readme
readme:
	$(PYTHON) tools/readme_results.py --write

# block check decks at the specification's corners, into build/blocks
BLOCKS_CONFIG = signoff/kimo_blocks.toml
blocks:
	$(SIGNOFF) sim $(BLOCKS_CONFIG) level_shifter_check vdd_sense_check rdac_check share_check summing_check boost_check gm_check --out build/blocks -j 2

# each block's shortest bench at the crossings, two runs at a time (outside CI)
.PHONY: crossings
crossings: sequencer layout
	$(PYTHON) tools/crossings.py -j 2

# linearity bench against the full 256-point deck at tt, run side by side so
# that both simulate the same cells (outside CI, about 40 minutes)
LINEARITY_STUDY = benches/studies/linearity.toml
LINEARITY_AGREEMENT ?= build/linearity/agreement
.PHONY: linearity-agreement
linearity-agreement: layout
	rm -rf $(LINEARITY_AGREEMENT) && mkdir -p $(LINEARITY_AGREEMENT)
	$(SIGNOFF) sim $(LINEARITY_STUDY) linearity_full --corner tt --out $(LINEARITY_AGREEMENT)/full -j 1 > $(LINEARITY_AGREEMENT)/full.log 2>&1 & \
	$(SIGNOFF) sim $(LINEARITY_STUDY) linearity --corner tt --out $(LINEARITY_AGREEMENT)/fast -j 1 > $(LINEARITY_AGREEMENT)/fast.log 2>&1; \
	wait; cat $(LINEARITY_AGREEMENT)/fast.log $(LINEARITY_AGREEMENT)/full.log
	$(PYTHON) tools/linearity_agreement.py $(LINEARITY_AGREEMENT)/fast/spec/linearity/tt $(LINEARITY_AGREEMENT)/full/spec/linearity_full/tt

# linearity bench over 30 fixed-seed mismatch samples at tt (outside CI)
LINEARITY_MISMATCH ?= build/linearity/mismatch
.PHONY: linearity-mismatch
linearity-mismatch: layout
	$(SIGNOFF) sim $(LINEARITY_STUDY) linearity --corner tt --samples 30 --out $(LINEARITY_MISMATCH) -j 2
	$(PYTHON) tools/linearity_mismatch.py $(LINEARITY_MISMATCH)/spec/linearity

clean:
	rm -rf build

# sequencer through ORFS sky130hd, into build/flow
.PHONY: flow
flow:
	SIGNOFF_DIR= bash flow/run_flow.sh

# design study: the paper's own auxiliary gating at ss_cold, on a copy
study-paper-gating: build
	rm -rf build/study/paper_gating && mkdir -p build/study/paper_gating
	git ls-files | tar -cf - -T - | tar -xf - -C build/study/paper_gating
	mkdir -p build/study/paper_gating/build && cp -r build/rtl build/study/paper_gating/build/
	cd build/study/paper_gating && patch -p1 < doc/studies/paper_gating.patch
	cd build/study/paper_gating && $(SIGNOFF) sim $(CONFIG) settle --corner ss_cold

# buffer layout (gdstk), always redrawn since it takes a second, and its picture
.PHONY: layout
layout:
	mkdir -p build/gds
	$(PYTHON) layout/kimo_buffer.py build/gds/kimo_buffer.gds

doc/layout.png: layout layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=build/gds/kimo_buffer.gds -rd png=$@

# datasheet plots from fresh runs of their benches (outside CI, about 6
# minutes, needs matplotlib)
DATASHEET_RUNS ?= build/datasheet
.PHONY: datasheet-plots
datasheet-plots: sequencer layout
	rm -rf $(DATASHEET_RUNS) && mkdir -p $(DATASHEET_RUNS)
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --out $(DATASHEET_RUNS)/settle_tt -j 2
	$(SIGNOFF) sim $(CONFIG) settle --corner ss_hot --out $(DATASHEET_RUNS)/settle_ss_hot -j 2
	$(SIGNOFF) sim $(CONFIG) stability --corner tt --out $(DATASHEET_RUNS)/stability_tt -j 2
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --out $(DATASHEET_RUNS)/linearity_tt -j 2
	$(SIGNOFF) sim $(CONFIG) line --corner tt --out $(DATASHEET_RUNS)/line_tt -j 2
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS) doc/plots
