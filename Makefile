PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
REVIEWS := r5_supply r6_supply r7_hybrid r8_lpf r12_ser8to4 slicer_trim

.PHONY: lane test unit signoff pending channel review $(REVIEWS)

lane:
	signoff sim signoff/navduo.toml lane --corner $(CORNER)

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

channel:
	$(PYTHON) bench/channel.py

review: $(REVIEWS)

$(REVIEWS):
	signoff sim signoff/navduo.toml $@ --corner $(CORNER) | tee build/review_$@_$(CORNER).txt
