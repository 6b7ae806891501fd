CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/correction_cosim.so
RTL := rtl/correction_cosim.sv rtl/correction.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/strapipe8.sim.adc_sine/spec/adc_sine

SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot

.PHONY: all cosim test test-logic test-python signoff sim

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source only, so the .sv build comes out as a bare ".so"
# and is renamed. vlnggen exits 0 on a failed build, hence the test for the file.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL))
	test -f $(COSIM_DIR)/.so
	mv $(COSIM_DIR)/.so $@

test: all test-python test-logic signoff

test-logic: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_smoke.sp

test-python:
	python3 -m pytest -q tests

signoff: $(COSIM_LIB)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the kit's process corners come with their own resistor and capacitor corners
sim: $(COSIM_LIB)
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "sim: no corner '$(CORNER)' in the kit's set tt, ss, ff"; exit 1; }
	signoff sim signoff/strapipe8.toml adc_sine --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 0 \
	  --at temp=$(TEMP) --at vdd=$(VDD) --at vddd=$(VDD)
	@record=$$(ls -t $$(find $(SIM_DIR) -name adc_record.txt) | head -n 1); \
	  python3 tools/adc_metrics.py $$record --timing $$(dirname $$record)/adc_timing.txt --vdd $(VDD) --codes
