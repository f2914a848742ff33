PYTHON ?= python3
CONFIG := signoff/fagre.toml
CORNER ?= tt
BENCH ?= channel
AT ?=

.PHONY: setup channel sim test signoff lock crossings mf-charge layout layout-png model-run model-records rate-records mismatch-records plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

channel: setup layout
	signoff sim $(CONFIG) channel --corner tt --samples 0

sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(if $(AT),--at $(AT))

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossings: setup layout
	signoff sim runs/crossings.toml step sink detector linearity channel tail --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high,sf,fs --samples 0

mf-charge: setup
	signoff sim runs/schematic.toml mf_charge --corner tt,slow_cold,fast_hot --samples 0

layout:
	$(PYTHON) layout/csa.py

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/csa.gds doc/csa_layout.png

MODEL_CHANNEL := build/records/spec/model/tt/channel.json

model-run: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/records

model-records: model-run
	$(PYTHON) -m fagre.records spectrum $(MODEL_CHANNEL) doc/records/model_spectrum.csv
	$(PYTHON) -m fagre.records linearity $(MODEL_CHANNEL) doc/records/model_linearity.csv

rate-records: model-run
	$(PYTHON) -m fagre.records rate $(MODEL_CHANNEL) doc/records/model_rate.csv

mismatch-records: setup layout
	signoff sim $(CONFIG) step power sink noise --corner tt --samples 100 --out build/mismatch
	cp build/mismatch/spec/values.csv doc/records/mismatch_100.csv

plots: setup layout
	signoff sim $(CONFIG) tail reset noise model --corner tt --samples 0 --out build/plots
	$(PYTHON) -m fagre.plots build/plots tt doc
