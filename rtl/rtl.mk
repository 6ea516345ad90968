# Sequencer build and lint, included by the top Makefile

NGSPICE   ?= ngspice
VERILATOR ?= verilator

RTL_BUILD_DIR     := build/rtl
RTL_COSIM_TOP     := annexrail_seq_cosim
RTL_COSIM_LIB     := $(RTL_BUILD_DIR)/$(RTL_COSIM_TOP).so
RTL_SEQ_SOURCES   := rtl/annexrail_seq.sv
RTL_COSIM_SOURCES := rtl/$(RTL_COSIM_TOP).v $(RTL_SEQ_SOURCES)

.PHONY: rtl rtl-lint

rtl: $(RTL_COSIM_LIB)

# vlnggen writes its object folder and the library into the working directory
# and exits with status 0 even when Verilator or g++ fails, so it runs
# inside the build folder, after the old output is cleared, and the library is tested for.
# The -n flag keeps any user .spiceinit out of the build.
$(RTL_COSIM_LIB): $(RTL_COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(RTL_BUILD_DIR)/$(RTL_COSIM_TOP)_obj_dir $@
	mkdir -p $(RTL_BUILD_DIR)
	cd $(RTL_BUILD_DIR) && $(NGSPICE) -n vlnggen -- --top-module $(RTL_COSIM_TOP) \
		$(abspath $(RTL_COSIM_SOURCES)) < /dev/null
	test -f $@

rtl-lint:
	$(VERILATOR) --lint-only -Wall $(RTL_SEQ_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_COSIM_TOP) $(RTL_COSIM_SOURCES)
	$(VERILATOR) --lint-only -Wall --timing model/annexrail_model.sv
