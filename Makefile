COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/correction_cosim.so
RTL := rtl/correction_cosim.sv rtl/correction.sv

.PHONY: cosim test-logic test-python

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source only, so the .sv build comes out as a bare ".so"
# and is renamed. vlnggen exits 0 on a failed build, hence the test for the file.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL))
	test -f $(COSIM_DIR)/.so
	mv $(COSIM_DIR)/.so $@

test-logic: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_smoke.sp

test-python:
	python3 -m pytest -q tests
