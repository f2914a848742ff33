PYTHON ?= python3
CONFIG := signoff/fagre.toml
CORNER ?= tt
BENCH ?= channel

.PHONY: setup channel sim test signoff lock layout layout-png

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

channel: setup
	signoff sim $(CONFIG) channel --corner tt --samples 0

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

layout:
	$(PYTHON) layout/csa.py

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/csa.gds doc/csa_layout.png
