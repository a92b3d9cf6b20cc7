# diegate: user commands

CORNER ?= tt
CODE ?=
PYTHON ?= python3
BUILD := build
CONFIG := signoff/diegate.toml

# each process corner runs at its sign-off corner's supply, temperature and passives
# unless VDD or TEMP is given
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
VDD_tt := 1.8
VDD_ss := 1.62
VDD_ff := 1.98
TEMP_tt := 27
TEMP_ss := 0
TEMP_ff := 85
VDD ?= $(VDD_$(CORNER))
TEMP ?= $(TEMP_$(CORNER))
SIM = signoff sim $(CONFIG) $(1) --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 0 \
	--at temp=$(TEMP) --at vdd=$(VDD)

PULSE_DIR := $(BUILD)/pulse
DEPS := $(BUILD)/.deps

.PHONY: pulse spectrum test signoff ring layout extract trim model-check clean

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# One 3 ns pulse per DATA value (1 then 0). Without CODE the deck runs the trim
# search on transistors first.
pulse: $(DEPS)
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "make pulse: CORNER is tt, ss or ff" >&2; exit 1; }
	$(call SIM,pulse) $(if $(CODE),--at fixed=$(CODE)) --out $(PULSE_DIR)
	@echo "record: $$(ls $(PULSE_DIR)/spec/pulse/*/pulse.raw)"

spectrum: $(DEPS)
	@record=$$(ls $(PULSE_DIR)/spec/pulse/*/pulse.raw 2>/dev/null | head -1); \
	test -n "$$record" || { echo "make spectrum: no record; run make pulse first" >&2; exit 1; }; \
	$(PYTHON) -m measure.spectrum "$$record" --data 1,0

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run signoff/diegate.toml

# The ring's bench at ITRIM 75, 91 and 107 uA at the three sign-off corners. freq_mhz is
# the held ring after its swing loop settles, freq_pulsed_mhz a 3 ns window.
RING_CURRENTS := 75u 91u 107u
ring: $(DEPS)
	@for corner in tt ss_cold ff_hot; do \
	  for current in $(RING_CURRENTS); do \
	    signoff sim benches/blocks/blocks.toml ring --corner $$corner --at itrim=$$current \
	      --out $(BUILD)/ring/$$corner-$$current || exit 1; \
	  done; \
	done

layout extract trim model-check:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf $(BUILD)
