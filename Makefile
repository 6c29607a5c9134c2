SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
TOOLS := g++:g++ verilator:verilator iverilog:iverilog
CORNERS := tt ss ff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/hesvar.toml
# decks that a row of the specification reads, and the design decks that no row reads
SIGNOFF_DECKS := vga_ac return_loss ctle_headroom dfe_loop
DESIGN_DECKS := slicer_tb ref_dac_tb clock_buffer_tb deserializer_tb junction_tb vga_split
SIM := signoff sim $(CONFIG)

.PHONY: all setup packages venv channel model logic lane eye blocks test check signoff clean

all: venv model

setup: packages venv

# apt installs only what is missing from PATH, so the newer tools in /usr/local/bin are never shadowed
packages:
	@missing=""; \
	for pair in $(TOOLS); do command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; done; \
	$(PYTHON_BOOT) -c 'import ensurepip' 2>/dev/null || missing="$$missing python3-venv"; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" != 0 ]; then echo "setup: run as root to install$$missing" >&2; exit 1; fi; \
	  echo "setup: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq$$missing >/dev/null; \
	fi

venv: $(VENV)/.installed

# the packages that the project imports, pinned, and what they pull in, held by the constraints
$(VENV)/.installed: requirements.txt constraints.txt | packages
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt -c constraints.txt
	touch $@

# the committed channel/ files and doc/channel_loss.png are copied from build/channel by hand; checks use the
# committed ones, and tests/test_channel.py holds them to the generator
channel: venv
	$(PYTHON) channel/make_channel.py --out build/channel

model:
	$(MAKE) -C model

logic:
	$(MAKE) -f tb/Makefile all

lane: all
	$(PYTHON) benches/hesvar_bench.py lane --corner tt --run-dir build/lane/tt --eye-png build/lane/tt/eye.png

eye: all
	$(PYTHON) benches/hesvar_bench.py lane --corner tt --run-dir build/lane/tt --eye-png doc/eye_tt.png

blocks: venv
	mkdir -p build
	$(SIM) $(DESIGN_DECKS) --corner tt,ss,ff --out build/blocks | tee build/blocks.txt

# crossings of the specification's ranges that the locked corners leave out, run by hand and never by check;
# ss_passives_low and ff_passives_high are not run here, and the slice fails there (signoff/pending)
.PHONY: crossed
crossed: venv
	mkdir -p build/crossed
	$(SIM) $(SIGNOFF_DECKS) $(DESIGN_DECKS) --corner ss --at temp=0 --out build/crossed/ss_cold | tee build/crossed/ss_cold.txt
	$(SIM) $(SIGNOFF_DECKS) $(DESIGN_DECKS) --corner ff --at vdd=0.665 --at temp=100 --out build/crossed/ff_hot_low_vdd \
	  | tee build/crossed/ff_hot_low_vdd.txt

# margins with every wire load doubled, and the clock phase sweep at ss, run by hand and never by check
CODES ?= build/phase_sweep/codes/codes.json
PHASE_OFFSETS := -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35
PHASE_RUNS := $(foreach offset,$(PHASE_OFFSETS),build/phase_sweep/$(offset)/figures.txt)
PHASE_COLUMNS := bit_errors bits_compared slicer_bit_errors eye_height_mv eye_height_even_mv eye_height_odd_mv

.PHONY: margins phase-sweep
# the lane at ss with doubled wires is a stretch row of the sign-off run, so it is not repeated here; a row
# missed in the first part still lets the second run, and make fails at the end
margins: all
	mkdir -p build/margins
	status=0; \
	$(SIM) lane --corner tt,ff --at wire_scale=2 -j 2 --out build/margins/lane | tee build/margins/lane.txt || status=1; \
	$(SIM) slicer_offset $(SIGNOFF_DECKS) --corner tt,ss,ff --at wire_scale=2 -j 3 --out build/margins/benches \
	  | tee build/margins/benches.txt || status=1; \
	exit $$status

# the codes come from the model bench at ss, which characterises and trains as the lane bench does
build/phase_sweep/codes/codes.json: | all
	mkdir -p $(@D)
	$(PYTHON) benches/hesvar_bench.py model --corner ss --run-dir $(@D) > $(@D)/figures.txt

phase-sweep: $(PHASE_RUNS)
	@{ printf "%-10s" offset_ps; printf " %19s" $(PHASE_COLUMNS); echo; \
	  for offset in $(PHASE_OFFSETS); do printf "%-10s" $$offset; \
	    for column in $(PHASE_COLUMNS); do \
	      value=$$(sed -n "s/^$$column = //p" build/phase_sweep/$$offset/figures.txt); printf " %19s" "$${value:--}"; \
	    done; echo; \
	  done; } > build/phase_sweep/summary.txt
	@cat build/phase_sweep/summary.txt

build/phase_sweep/%/figures.txt: $(CODES) FORCE | venv
	mkdir -p $(@D)
	$(PYTHON) benches/lane.py --corner ss --codes $(CODES) --phase-offset-ps $* --run-dir $(@D) > $@.part
	mv $@.part $@

# the board teams' kit in build/ami; the first build characterises every corner (about 4 CPU minutes each)
.PHONY: ami
ami: all
	$(MAKE) -f kit/Makefile

# the logic's ORFS flow on ASAP7 in build/flow, its routed timing at the slow and fast corners, and the layout plot
.PHONY: flow
flow: venv
	$(PYTHON) flow/flow.py --png doc/logic_layout.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

FORCE:
