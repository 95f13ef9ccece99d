RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_SOURCES := $(RTL_ROOT)/rtl/rc_cal.sv $(RTL_ROOT)/rtl/rc_clock_gate.sv
RTL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_COSIM_DIR := $(RTL_ROOT)/build/cosim
RTL_COSIM_LIB := $(RTL_COSIM_DIR)/rc_cal_cosim.so
RTL_LOGIC_DIR := $(RTL_ROOT)/build/logic
RTL_TRACK_INTERVAL := 40
RTL_COSIM_TRACK_DIR := $(RTL_ROOT)/build/cosim_track$(RTL_TRACK_INTERVAL)
RTL_COSIM_TRACK_LIB := $(RTL_COSIM_TRACK_DIR)/rc_cal_cosim.so

.PHONY: cosim cosim-track cosim-smoke logic-test logic-lint

# d_cosim library
# vlnggen names its output after the first argument ending in .v and ignores .sv,
# so the wrapper is linked in under a .v name. Verilator parses it as SystemVerilog.
# The compiler flags are logged, and a -march flag fails the build.
cosim: $(RTL_COSIM_LIB)

$(RTL_COSIM_LIB): $(RTL_ROOT)/rtl/rc_cal_cosim.sv $(RTL_SOURCES)
	rm -rf $(RTL_COSIM_DIR)/rc_cal_cosim_obj_dir $(RTL_COSIM_DIR)/rc_cal_cosim.v $@
	mkdir -p $(RTL_COSIM_DIR)
	ln -s $(RTL_ROOT)/rtl/rc_cal_cosim.sv $(RTL_COSIM_DIR)/rc_cal_cosim.v
	cd $(RTL_COSIM_DIR) && env -u MAKEFLAGS -u MFLAGS -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- -j 1 --top-module rc_cal_cosim rc_cal_cosim.v $(RTL_SOURCES) \
	  > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	@! grep -n -e '-march' $(RTL_COSIM_DIR)/vlnggen.log

# the same library with a short track interval, for the recorded track co-simulation
# vlnggen does not log Verilator's command line, so the parameter is checked in Verilator's own record of it.
cosim-track: $(RTL_COSIM_TRACK_LIB)

$(RTL_COSIM_TRACK_LIB): $(RTL_ROOT)/rtl/rc_cal_cosim.sv $(RTL_SOURCES)
	rm -rf $(RTL_COSIM_TRACK_DIR)/rc_cal_cosim_obj_dir $(RTL_COSIM_TRACK_DIR)/rc_cal_cosim.v $@
	mkdir -p $(RTL_COSIM_TRACK_DIR)
	ln -s $(RTL_ROOT)/rtl/rc_cal_cosim.sv $(RTL_COSIM_TRACK_DIR)/rc_cal_cosim.v
	cd $(RTL_COSIM_TRACK_DIR) && env -u MAKEFLAGS -u MFLAGS -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- -j 1 --top-module rc_cal_cosim -GTRACK_INTERVAL=$(RTL_TRACK_INTERVAL) \
	  rc_cal_cosim.v $(RTL_SOURCES) > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_COSIM_TRACK_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	@! grep -n -e '-march' $(RTL_COSIM_TRACK_DIR)/vlnggen.log
	@grep -q -e '-GTRACK_INTERVAL=$(RTL_TRACK_INTERVAL) ' $(RTL_COSIM_TRACK_DIR)/rc_cal_cosim_obj_dir/Vlng__verFiles.dat \
	  || { echo "Verilator was not given -GTRACK_INTERVAL=$(RTL_TRACK_INTERVAL)"; rm -f $@; exit 1; }

cosim-smoke: $(RTL_COSIM_LIB)
	mkdir -p $(RTL_LOGIC_DIR)
	cd $(RTL_ROOT) && ngspice -b tests/logic/cosim_smoke.sp > $(RTL_LOGIC_DIR)/cosim_smoke.log 2>&1
	@grep -q '^cosim smoke: pass$$' $(RTL_LOGIC_DIR)/cosim_smoke.log \
	  || { cat $(RTL_LOGIC_DIR)/cosim_smoke.log; exit 1; }

# icarus bench
logic-test:
	$(RTL_ROOT)/tests/logic/run.sh

# read-in checks
# read_slang defines SYNTHESIS, which selects the kit clock-gate cell.
logic-lint:
	mkdir -p $(RTL_LOGIC_DIR)
	verilator --lint-only -Wall --top-module rc_cal_cosim $(RTL_ROOT)/rtl/rc_cal_cosim.sv $(RTL_SOURCES)
	yosys -q -e '.*' -l $(RTL_LOGIC_DIR)/yosys.log \
	  -p 'read_liberty -lib $(RTL_LIBERTY); read_slang $(RTL_SOURCES); synth -top rc_cal; check -assert'
