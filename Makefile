# diegate: user commands

CORNER ?= tt
TEMP ?= 27
CODE ?=
PYTHON ?= python3
BUILD := build

# the corner's supply unless VDD is given
VDD_tt := 1.8
VDD_ss := 1.62
VDD_ff := 1.98
VDD ?= $(VDD_$(CORNER))

PULSE_DIR := $(BUILD)/pulse
DEPS := $(BUILD)/.deps

.PHONY: pulse spectrum test signoff ring layout extract trim model-check clean

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# One 3 ns pulse per DATA value (1 then 0). Without CODE the deck runs the trim
# search on transistors first.
pulse: $(DEPS)
	$(PYTHON) scripts/run_deck.py benches/pulse.sp $(PULSE_DIR) --process $(CORNER) --temp $(TEMP) --vdd $(VDD) \
		$(if $(CODE),--set "set fixed=$(CODE)")
	@echo "record: $(PULSE_DIR)/pulse.raw"

spectrum: $(DEPS)
	$(PYTHON) -m measure.spectrum $(PULSE_DIR)/pulse.raw --data 1,0

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run signoff/diegate.toml

# ring frequency at codes 0, 64 and 127 on the ring's own bench
ring: $(DEPS)
	@for corner in "tt 27 1.8" "ss 0 1.62" "ff 85 1.98"; do \
	  set -- $$corner; \
	  for current in 75u 91u 107u; do \
	    echo "$$1 $$2 C $$3 V ITRIM $$current"; \
	    $(PYTHON) scripts/run_deck.py benches/blocks/ring_frequency.sp $(BUILD)/ring/$$1-$$current \
	      --process $$1 --temp $$2 --vdd $$3 --param itrim=$$current || exit 1; \
	  done; \
	done

layout extract trim model-check:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf $(BUILD)
