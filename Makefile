PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := scikit-rf numpy scipy matplotlib pytest

.PHONY: all venv channel netlists lane test check signoff clean

all: venv channel netlists

venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

channel: venv
	$(PYTHON) channel/make_channel.py

netlists: venv
	$(PYTHON) circuits/make_deserializer.py

lane: all
	$(PYTHON) benches/lane.py --corner tt --run-dir build/lane/tt --eye-png build/lane/tt/eye.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hesvar.toml

check: test signoff

clean:
	rm -rf build
