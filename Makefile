VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
REVIEWS := r5_supply r6_supply r7_hybrid r8_lpf r12_ser8to4 slicer_trim s1_long_run

.PHONY: venv lane test unit signoff pending channel review $(REVIEWS)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

lane: venv
	signoff sim signoff/navduo.toml lane --corner $(CORNER)

test: unit signoff pending

unit: venv
	python3 -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

channel: venv
	python3 bench/channel.py

review: $(REVIEWS)

$(REVIEWS): venv
	mkdir -p build/review
	signoff sim signoff/navduo.toml $@ --corner $(CORNER) | tee build/review/$@_$(CORNER).txt
