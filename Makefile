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

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

FORCE:
