PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := scikit-rf numpy scipy matplotlib pytest pyibis-ami
TOOLS := g++:g++ verilator:verilator iverilog:iverilog
CORNERS := tt ss ff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_DECKS := $(if $(CONFIGS),$(shell sed -n 's/^deck *= *"\(.*\)"/\1/p' $(CONFIGS)))
BLOCK_DECKS := $(basename $(notdir $(filter-out $(SIGNOFF_DECKS),$(wildcard benches/*.sp))))
BLOCK_RUNS := $(foreach deck,$(BLOCK_DECKS),$(foreach corner,$(CORNERS),build/blocks/$(deck)/$(corner)/figures.txt))
deserializer_tb_post := --post '$(PYTHON) benches/deserializer_check.py {dir}/deserializer_tb.txt && $(PYTHON) benches/deserializer_delay.py {dir}/deserializer_tb.txt'

.PHONY: all setup packages venv channel model logic lane eye blocks test check signoff clean

all: venv channel model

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

$(VENV)/.installed: Makefile | packages
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

channel: venv
	$(PYTHON) channel/make_channel.py

model:
	$(MAKE) -C model

logic:
	$(MAKE) -f tb/Makefile all

lane: all
	$(PYTHON) benches/hesvar_bench.py lane --corner tt --run-dir build/lane/tt --eye-png build/lane/tt/eye.png

eye: all
	$(PYTHON) benches/hesvar_bench.py lane --corner tt --run-dir build/lane/tt --eye-png doc/eye_tt.png

blocks: $(BLOCK_RUNS)
	@for deck in $(BLOCK_DECKS); do for corner in $(CORNERS); do \
	  echo "$$deck $$corner"; sed 's/^/  /' build/blocks/$$deck/$$corner/figures.txt; \
	done; done

build/blocks/%/figures.txt: FORCE | venv
	$(PYTHON) benches/run_deck.py benches/$(*D).sp --corner $(*F) --run-dir $(@D) $($(*D)_post) >/dev/null

# crossings of the specification's ranges that the locked corners leave out, run by hand and never by check
CROSSINGS := ss_cold ff_hot_low_vdd ss_passives_low ff_passives_high
CROSSED_DECKS := $(BLOCK_DECKS) $(basename $(notdir $(SIGNOFF_DECKS)))
CROSSED_RUNS := $(foreach deck,$(CROSSED_DECKS),$(foreach crossing,$(CROSSINGS),build/crossed/$(deck)/$(crossing)/figures.txt))

.PHONY: crossed
crossed: $(CROSSED_RUNS)
	@for deck in $(CROSSED_DECKS); do for crossing in $(CROSSINGS); do \
	  echo "$$deck $$crossing"; sed 's/^/  /' build/crossed/$$deck/$$crossing/figures.txt; \
	done; done

build/crossed/%/figures.txt: FORCE | venv
	$(PYTHON) benches/run_deck.py benches/$(*D).sp --crossing $(*F) --run-dir $(@D) \
	  $(if $(filter $(*D).sp,$(notdir $(SIGNOFF_DECKS))),--post '$(PYTHON) benches/deck_measure.py $(*D) --dir {dir}',$($(*D)_post)) >/dev/null

# margins with every wire load doubled, and the clock phase sweep at ss, run by hand and never by check
MARGIN_DECKS := $(BLOCK_DECKS) $(basename $(notdir $(SIGNOFF_DECKS)))
MARGIN_LANES := $(foreach corner,$(CORNERS),build/margins/lane_w2/$(corner)/figures.txt)
MARGIN_BLOCKS := $(foreach deck,$(MARGIN_DECKS),$(foreach corner,$(CORNERS),build/margins/blocks_w2/$(deck)/$(corner)/figures.txt))
MARGIN_OFFSETS := $(foreach corner,$(CORNERS),build/margins/slicer_offset_w2/$(corner)/figures.txt)
CODES ?= build/phase_sweep/codes/codes.json
PHASE_OFFSETS := -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35
PHASE_RUNS := $(foreach offset,$(PHASE_OFFSETS),build/phase_sweep/$(offset)/figures.txt)
PHASE_COLUMNS := bit_errors bits_compared slicer_bit_errors eye_height_mv eye_height_even_mv eye_height_odd_mv

# figures of several runs side by side, one row a figure and one column a run
SIDE_BY_SIDE = awk -F' = ' 'FNR == 1 {run++} NF == 2 {if (!($$1 in row)) {row[$$1] = ++rows; name[rows] = $$1} value[$$1, run] = $$2} \
  END {for (i = 1; i <= rows; i++) {printf "  %-34s", name[i]; \
  for (j = 1; j <= run; j++) printf " %12s", ((name[i], j) in value) ? value[name[i], j] : "-"; print ""}}'

.PHONY: margins phase-sweep
margins: $(MARGIN_LANES) $(MARGIN_BLOCKS) $(MARGIN_OFFSETS)
	@{ echo "every wire load doubled, corners $(CORNERS)"; echo "lane"; $(SIDE_BY_SIDE) $(MARGIN_LANES); \
	  echo "slicer_offset"; $(SIDE_BY_SIDE) $(MARGIN_OFFSETS); \
	  for deck in $(MARGIN_DECKS); do echo "$$deck"; \
	    $(SIDE_BY_SIDE) $(foreach corner,$(CORNERS),build/margins/blocks_w2/$$deck/$(corner)/figures.txt); \
	  done; } > build/margins/summary.txt
	@cat build/margins/summary.txt

build/margins/lane_w2/%/figures.txt: FORCE | all
	mkdir -p $(@D)
	WIRE_SCALE=2 $(PYTHON) benches/hesvar_bench.py lane --corner $* --run-dir $(@D) > $@.part
	mv $@.part $@

build/margins/slicer_offset_w2/%/figures.txt: FORCE | venv
	mkdir -p $(@D)
	WIRE_SCALE=2 $(PYTHON) benches/slicer_offset.py --corner $* --run-dir $(@D) > $@.part
	mv $@.part $@

build/margins/blocks_w2/%/figures.txt: FORCE | venv
	$(PYTHON) benches/run_deck.py benches/$(*D).sp --corner $(*F) --wire-scale 2 --run-dir $(@D) \
	  $(if $(filter $(*D).sp,$(notdir $(SIGNOFF_DECKS))),--post '$(PYTHON) benches/deck_measure.py $(*D) --dir {dir}',$($(*D)_post)) >/dev/null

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

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

FORCE:
