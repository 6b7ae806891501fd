CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/correction_cosim.so
RTL := rtl/correction_cosim.sv rtl/correction.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/strapipe8.sim.adc_sine/spec/adc_sine

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

# cells whose scripts read other cells' .mag from build/layout; they run after all the others,
# in this order
LAYOUT_ORDER ?= stage_core
LAYOUT_LAST := $(filter $(LAYOUT_CELLS),$(LAYOUT_ORDER))
LAYOUT_FIRST := $(filter-out $(LAYOUT_LAST),$(LAYOUT_CELLS))

# configurations of kind analog, whether the kind is set in the file or in the one it includes
ANALOG_CONFIGS := $(shell for config in $(CONFIGS); do \
  included=$$(sed -n 's/^include *= *"\(.*\)"/\1/p' $$config); \
  grep -qs '^kind *= *"analog"' $$config $$included && echo $$config; done)

SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot

.PHONY: all cosim test test-logic test-python signoff sim model model-run correct datasheet layout drc lvs reduced pex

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

# runs "$(2) CONFIG $(3)" on each configuration in $(1), and stops at the first that fails
for_each_config = @test -n "$(1)" || { echo "$@: no configuration in signoff/ for it"; exit 1; }; \
	for config in $(1); do \
	  echo "$(2) $$config $(3)"; \
	  $(2) $$config $(3) || exit 1; \
	done

signoff: $(COSIM_LIB) reduced
	$(call for_each_config,$(CONFIGS),signoff run,)

# the kit's process corners come with their own resistor and capacitor corners
sim: $(COSIM_LIB)
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "sim: no corner '$(CORNER)' in the kit's set tt, ss, ff"; exit 1; }
	signoff sim signoff/strapipe8.toml adc_sine --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 0 \
	  --at temp=$(TEMP) --at vdd=$(VDD) --at vddd=$(VDD)
	@record=$$(ls -t $$(find $(SIM_DIR) -name adc_record.txt) | head -n 1); \
	  python3 tools/adc_metrics.py $$record --timing $$(dirname $$record)/adc_timing.txt --vdd $(VDD) --codes

# the model bench at one corner: block benches, the transistor converter and the model
model: $(COSIM_LIB) reduced
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "model: no corner '$(CORNER)' in the kit's set tt, ss, ff"; exit 1; }
	signoff sim signoff/strapipe8.toml model --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 0 \
	  --at temp=$(TEMP) --at vdd=$(VDD) --at vddd=$(VDD)

# real-number model of the converter; the package comes first because Icarus resolves imports
# while it parses
MODEL_SOURCES := model/model_parameters.sv model/pipeline_stage.sv model/flash_quantizer.sv \
  model/strapipe8_model.sv rtl/correction.sv
CORRECT_DIR = $(or $(SIGNOFF_DIR),build/correct)

# compiles testbench $(1) from $(2), runs it with $(3) and fails unless it prints figure $(4).
# vvp exits 0 when a testbench stops without its figure, hence the test of the log.
run_logic_bench = iverilog -g2012 -s $(1) -o $(CORRECT_DIR)/$(1).vvp $(2) && \
	{ vvp -n $(CORRECT_DIR)/$(1).vvp $(3) >$(CORRECT_DIR)/$(1).log 2>&1; status=$$?; \
	  cat $(CORRECT_DIR)/$(1).log; test $$status -eq 0; } && \
	grep -q '^$(4) = [0-9][0-9]*$$' $(CORRECT_DIR)/$(1).log || \
	{ echo "correct: $(1) failed or printed no $(4)"; exit 1; }

# the model's runner, which the model bench builds into its own folder
MODEL_RUN_DIR ?= build/model

model-run:
	@mkdir -p $(MODEL_RUN_DIR)
	iverilog -g2012 -s model_run -o $(MODEL_RUN_DIR)/model_run.vvp $(MODEL_SOURCES) model/model_run.sv

# the correction bench around the model, then the reset test of the logic alone
correct:
	@mkdir -p $(CORRECT_DIR)
	@$(call run_logic_bench,correction_bench,$(MODEL_SOURCES) model/correction_bench.sv,+params=tests/cases/model_offsets.txt,failures)
	@$(call run_logic_bench,reset_test,rtl/correction.sv model/reset_test.sv,,unknown_outputs)

# the performance table and plots of doc/datasheet.rst from the sign-off run in build/signoff
datasheet:
	@test -f $(LAYOUT_DIR)/stage_core.mag || $(MAKE) layout
	python3 tools/datasheet.py build/signoff

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.mag)

# every script runs each time. magic exits 0 when its script stops on an error, so the log is
# searched and the .mag must be new.
$(LAYOUT_DIR)/%.mag: layout/%.tcl FORCE
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(LAYOUT_DIR)/$*.log 2>&1
	@! grep -q 'Error parsing' $(LAYOUT_DIR)/$*.log || { cat $(LAYOUT_DIR)/$*.log; echo "layout: $< failed"; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

$(foreach cell,$(LAYOUT_LAST),$(eval $(LAYOUT_DIR)/$(cell).mag: $(LAYOUT_FIRST:%=$(LAYOUT_DIR)/%.mag)))
layout_chain = $(if $(word 2,$(1)),$(eval $(LAYOUT_DIR)/$(word 2,$(1)).mag: $(LAYOUT_DIR)/$(word 1,$(1)).mag)$(call layout_chain,$(wordlist 2,$(words $(1)),$(1))))
$(call layout_chain,$(LAYOUT_LAST))

FORCE:

drc lvs: layout
	$(call for_each_config,$(ANALOG_CONFIGS),signoff run,--only $@)

# Magic's extraction of each drawn cell, by the configurations of kind analog, is reduced to the
# netlist that signoff/strapipe8.toml names in its extracted keys: parallel fingers merged with
# their mismatch area, shorted dummies dropped, every wiring capacitor kept
# (tools/reduce_extracted.py)
REDUCED_CELLS := $(shell sed -n 's|^extracted *= *"build/reduced/\(.*\)\.spice"|\1|p' signoff/strapipe8.toml)

reduced: layout
	$(call for_each_config,$(ANALOG_CONFIGS),signoff extract,--to build/magic)
	@mkdir -p build/reduced
	@for cell in $(REDUCED_CELLS); do \
	  python3 tools/reduce_extracted.py build/magic/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

# the extracted cells enter the converter through the layout and extracted keys of
# signoff/strapipe8.toml
pex: $(COSIM_LIB) reduced
	@mkdir -p build
	signoff sim signoff/strapipe8.toml adc_sine --corner tt --samples 0 >build/pex_adc_sine.log 2>&1; \
	  status=$$?; cat build/pex_adc_sine.log; test $$status -eq 0
	@sndr=$$(sed -n 's/.*[ ,]sndr_db=\([-+.0-9e]*\).*/\1/p' build/pex_adc_sine.log | head -n 1); \
	  test -n "$$sndr" || { echo "pex: adc_sine printed no SNDR"; exit 1; }; \
	  echo "SNDR at tt with the extracted cells: $$sndr dB"
