VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
REVIEWS := r5_supply r6_supply r7_hybrid r8_lpf r12_ser8to4 ckbuf4g slicer_trim s1_long_run

.PHONY: venv lane test unit signoff pending channel review $(REVIEWS)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

lane: venv
	signoff sim signoff/navduo.toml lane --corner $(CORNER)

# the model, slicer, bias, capture and logic benches of the sign-off, one corner at a time
.PHONY: model slicer logic bias capture
model slicer logic bias capture: venv
	signoff sim signoff/navduo.toml $@ --corner $(CORNER)

# the pending list is printed whether signoff passes or not, and a failure still fails
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

unit: venv
	python3 -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

channel: venv
	python3 bench/channel.py

# the model's forward bathtub, the logic's bring-up at tt, ss and ff (Icarus, one at a time) and the channel
.PHONY: plots
plots: venv
	mkdir -p run/plots doc/img
	OPENBLAS_NUM_THREADS=1 python3 -m navduo.plots bathtub doc/img/bathtub.png
	OPENBLAS_NUM_THREADS=1 python3 -m navduo.plots training doc/img/training.png run/plots
	python3 -m navduo.plots channel doc/img/channel.png

review: $(REVIEWS)

$(REVIEWS): venv
	mkdir -p build/review
	signoff sim signoff/navduo.toml $@ --corner $(CORNER) | tee build/review/$@_$(CORNER).txt

# tail currents against design at one corner, and every block's short bench at the crossed corners
.PHONY: tails crossed
tails: venv
	mkdir -p build/review
	@status=0; signoff sim signoff/navduo.toml tails --corner $(CORNER) > build/review/tails_$(CORNER).txt || status=1; \
	cat build/signoff/navduo.sim.tails/spec/tails/$(CORNER)/command.log >> build/review/tails_$(CORNER).txt || status=1; \
	cat build/review/tails_$(CORNER).txt; exit $$status

crossed: venv
	mkdir -p build/review
	@status=0; python3 bench/crossed.py --jobs 2 > build/review/crossed.txt || status=1; \
	cat build/review/crossed.txt; exit $$status

# lanes and model at tt, ss and ff with every wire load doubled; JOBS runs side by side, one ngspice each
JOBS ?= 2
.PHONY: wireload
wireload: venv
	mkdir -p build/wireload
	@status=0; python3 bench/wireload.py --jobs $(JOBS) > build/wireload/report.txt || status=1; \
	cat build/wireload/report.txt; exit $$status

# idle power at tt, ss and ff and a wake from idle at tt, on the lane; IDLE_WAKE_ARGS can give the codes
IDLE_WAKE_ARGS ?=
.PHONY: idle-wake
idle-wake: venv
	mkdir -p run/idle_wake
	@status=0; python3 bench/idle_wake.py --jobs $(JOBS) $(IDLE_WAKE_ARGS) > run/idle_wake/report.txt || status=1; \
	cat run/idle_wake/report.txt; exit $$status

# the logic through the kit's stock OpenROAD flow, then a picture of its routing
FLOW_CORES ?= 2
PYTHON_EXE ?= python3
.PHONY: flow
flow:
	python3 flow/flow.py --dir $(CURDIR)/build/flow --cores $(FLOW_CORES)
	$(PYTHON_EXE) flow/draw.py build/flow doc/img/routed_logic.png

RTL := rtl/navduo_pkg.sv $(filter-out rtl/navduo_pkg.sv,$(sort $(wildcard rtl/*.sv)))

.PHONY: rtl-lint
rtl-lint:
	mkdir -p run/rtl
	iverilog -g2012 -o run/rtl/lint.vvp -s navduo_logic $(RTL)
	cd run/rtl && TMPDIR=/tmp yosys -q -l yosys.log -p 'read_slang $(addprefix $(CURDIR)/,$(RTL)); synth -top navduo_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_*'

# block parameters of the three corners for the logic's testbench, written to navduo/model/params
.PHONY: model-params
model-params: venv
	@for corner in tt ss ff; do \
	  eval $$(python3 -m navduo.devenv $$corner run/model/params/$$corner) && \
	  python3 -m navduo.model.generate navduo/model/params/$$corner.json || exit 1; \
	done
