# ==============================================================================
# cosim.mk -- d_cosim library of the calibration logic
# ==============================================================================

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/linexa_cal.so
COSIM_SOURCES := rtl/linexa_cal_cosim.sv rtl/linexa_cal.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v argument and has none here, so it
# writes .so beside _obj_dir. ngspice exits 0 even when the script stops,
# so the library itself is the check.
$(COSIM_LIB): $(COSIM_SOURCES) tools/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module linexa_cal_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
