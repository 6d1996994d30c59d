# damrx: benches, lane, tests and sign-off
PYTHON := build/venv/bin/python
CONFIG := signoff/damrx.toml
CORNER ?= tt
LANE_RUN = build/signoff/damrx.sim.lane/spec/lane/$(CORNER)
MODEL_RUN = build/signoff/damrx.sim.model/spec/model/$(CORNER)
DATE := $(shell date +%Y-%m-%d)

.PHONY: setup test lane model model-plots dqs-sweep bench drift crossed signoff plots clean

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -t . -v

# the transistor lane at one corner, with its eye plot
lane: $(PYTHON)
	signoff sim $(CONFIG) lane --corner $(CORNER)
	$(PYTHON) model/plot_eye.py $(LANE_RUN)/eye.npz doc/plots/lane_eye_$(CORNER).png --label "make lane CORNER=$(CORNER)"

# characterisation, training on the model and the budget at one corner, with the training trace and bathtub
model: $(PYTHON)
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(MAKE) model-plots

model-plots: $(PYTHON)
	$(PYTHON) model/plot_training.py $(MODEL_RUN)/trace.txt doc/plots/training_$(CORNER).png \
		--label "make model CORNER=$(CORNER), $(DATE)"
	$(PYTHON) model/plot_bathtub.py $(MODEL_RUN)/bathtub.npz doc/plots/bathtub_$(CORNER).png \
		--label "make model CORNER=$(CORNER), $(DATE)"

# the transistor lane with the trained DQS code and three steps either way of it, at tt; about three hours
dqs-sweep: $(PYTHON)
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/corner.py sweep --header build/signoff/damrx.sim.model/spec/model/tt/header.spice \
		--netlist build/signoff/damrx.sim.model/spec/model/tt/cells.spice --folder build/sweep/tt \
		--steps 3 --out doc/sweeps/dqs_sweep_tt.rst

# one bench at one corner, e.g. make bench BENCH=ctle_ac CORNER=ss
bench: $(PYTHON)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# strobe path drift at fixed codes over temperature and supply, at the slow process corner
drift: $(PYTHON)
	signoff sim $(CONFIG) strobe --corner ss --at temp=-40,105 --at vdd=1.71,1.89

# each block's shortest bench at the crossed corners, outside CI, e.g. make crossed BENCHES="term dqs_idle"
crossed: $(PYTHON)
	$(PYTHON) model/crossed.py $(if $(RUNS),--runs $(RUNS)) $(if $(BENCHES),--benches $(BENCHES))

signoff: $(PYTHON)
	signoff run $(CONFIG)

plots: $(PYTHON)
	$(PYTHON) model/plot_channel.py

clean:
	rm -rf build/signoff build/work
