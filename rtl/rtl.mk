RTL_SOURCES := rtl/sol_ctrl.sv rtl/sol_cosim.sv
RTL_BUILD := build/rtl

.PHONY: cosim test reset-test logic-bench

# COSIM LIBRARY
cosim: build/cosim/sol_cosim.so

# vlnggen names its library after a .v source and calls it plain ".so" for
# .sv sources, and ngspice exits 0 when the build fails, so the library file
# itself is checked before it is renamed.
build/cosim/sol_cosim.so: $(RTL_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && TMPDIR=/tmp ngspice vlnggen -- --top-module sol_cosim \
	  $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# LOGIC BENCH
$(RTL_BUILD)/tb/sol_ctrl_tb: rtl/sol_ctrl.sv tests/rtl/sol_ctrl_tb.sv
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp verilator --binary --timing --build-jobs 2 --top-module sol_ctrl_tb \
	  -Mdir $(RTL_BUILD)/tb -o sol_ctrl_tb $^ > $(RTL_BUILD)/tb.log 2>&1 \
	  || { tail -20 $(RTL_BUILD)/tb.log; exit 1; }

test: $(RTL_BUILD)/tb/sol_ctrl_tb
	timeout 300 $< | tee $(RTL_BUILD)/test.log
	@grep -q '^failures = 0$$' $(RTL_BUILD)/test.log

# RESET TEST
reset-test: rtl/sol_ctrl.sv tests/rtl/sol_ctrl_reset_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/reset.vvp $^
	timeout 60 vvp -n $(RTL_BUILD)/reset.vvp | tee $(RTL_BUILD)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/reset.log

# COCOTB BENCH
# The comparator's decisions come from the Python model. A second build folder lets two runs
# go at once, and LOGIC_TIME renames the calibration time for a bench that reads it alone.
LOGIC_BUILD ?= build/logic
LOGIC_TIME ?= cal_time_us

logic-bench: rtl/sol_ctrl.sv tests/logic/sol_ctrl_bench.py tests/logic/run.py
	$(PYTHON) tests/logic/run.py --build $(LOGIC_BUILD) --time-name $(LOGIC_TIME)
