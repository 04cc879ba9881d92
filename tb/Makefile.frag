# vanramp_logic: build and check commands, for the project's Makefile (include tb/Makefile.frag).
# Run from the project root. Tools: Verilator 5.046, Icarus 13, Yosys (read_slang built in),
# ngspice 45 (vlnggen, d_cosim).
#
#   make rtl-lint        Verilator lint, -Wall, of the logic and of the d_cosim wrapper
#   make rtl-synth       Yosys: synthesis, fails on any latch or check problem; prints stat
#   make rtl-read        Yosys's own reader (read_verilog -sv) on every rtl/ file, then the hierarchy
#   make rtl-reset       Icarus reset test: prints reset_unknowns = N
#   make rtl-smoke       Icarus smoke bench around the phase model: last line `N passed, M failed`
#   make rtl-smoke-vl    the same bench under Verilator (--binary --timing)
#   make cosim-smoke     builds the PRESET wrapper and runs tb/cosim_smoke.sp in ngspice
#   make rtl-check       all of the above
#
# d_cosim builds. `ngspice vlnggen` names its library after the first *.v argument; the
# sources here are *.sv, so it writes a file named ".so" in the current directory: each
# build runs in its own folder and renames it. The wrapper's parameters are fixed at build
# time (the shim passes no plusargs), one build per preset:
#   build/rtl/cosim_NAME/vr_cosim.so, with VR_COSIM_PARAMS for NAME, e.g. for the loop deck
#   at one corner:
#     build/rtl/cosim_loop_tt/vr_cosim.so: VR_COSIM_PARAMS = -GPRESET=1 -GP_BAND=5 -GP_TRIM=16 -GP_N=16
#   and in the deck: .model dut d_cosim simulation="build/rtl/cosim_loop_tt/vr_cosim.so" delay=100p

RTL_SV          := $(sort $(wildcard rtl/*.sv))
RTL_BUILD       := build/rtl
VR_COSIM_PARAMS ?= -GPRESET=1 -GP_BAND=5 -GP_TRIM=16 -GP_N=16

.PHONY: rtl-lint rtl-synth rtl-read rtl-reset rtl-smoke rtl-smoke-vl cosim-smoke-so cosim-smoke rtl-check

rtl-lint:
	verilator --lint-only -Wall --top-module vanramp_logic $(RTL_SV)
	verilator --lint-only -Wall --top-module vr_cosim -GPRESET=1 $(RTL_SV) tb/vr_cosim.sv

rtl-synth:
	@mkdir -p $(RTL_BUILD)
	yosys -p 'read_slang $(RTL_SV); synth -top vanramp_logic; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_*; check -assert; stat' > $(RTL_BUILD)/synth.log 2>&1 || (tail -30 $(RTL_BUILD)/synth.log; false)
	@sed -n '/Printing statistics/,$$p' $(RTL_BUILD)/synth.log | grep -E ' cells$$|DFF' | head -5

# the stock flow may read the sources with Yosys's own reader in place of slang
rtl-read:
	@mkdir -p $(RTL_BUILD)
	yosys -p 'read_verilog -sv $(RTL_SV); hierarchy -check -top vanramp_logic' > $(RTL_BUILD)/read.log 2>&1 || (tail -30 $(RTL_BUILD)/read.log; false)

rtl-reset:
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s reset_test -o $(RTL_BUILD)/reset_test.vvp $(RTL_SV) tb/reset_test.sv
	vvp -n $(RTL_BUILD)/reset_test.vvp | grep -v finish

rtl-smoke:
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s smoke_tb -o $(RTL_BUILD)/smoke_tb.vvp $(RTL_SV) tb/smoke_tb.sv
	vvp -n $(RTL_BUILD)/smoke_tb.vvp | grep -v finish

rtl-smoke-vl:
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module smoke_tb \
	  --Mdir $(RTL_BUILD)/smoke_vl $(RTL_SV) tb/smoke_tb.sv > $(RTL_BUILD)/smoke_vl.log 2>&1 || (tail -30 $(RTL_BUILD)/smoke_vl.log; false)
	$(RTL_BUILD)/smoke_vl/Vsmoke_tb | grep -v -e '^- ' -e finish

$(RTL_BUILD)/cosim_%/vr_cosim.so: $(RTL_SV) tb/vr_cosim.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module vr_cosim $(VR_COSIM_PARAMS) \
	  $(abspath $(RTL_SV) tb/vr_cosim.sv) > build.log 2>&1 || (tail -30 build.log; false)
	mv $(@D)/.so $@

# the smoke deck's own build: band 5, trim 16, N 16, preset in ACQ
$(RTL_BUILD)/cosim_smoke/vr_cosim.so: VR_COSIM_PARAMS = -GPRESET=1 -GP_BAND=5 -GP_TRIM=16 -GP_N=16

cosim-smoke-so: $(RTL_BUILD)/cosim_smoke/vr_cosim.so

cosim-smoke: cosim-smoke-so
	ngspice -b tb/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1 || (tail -30 $(RTL_BUILD)/cosim_smoke.log; false)
	@grep -E '^[a-z_0-9]+ = |passed' $(RTL_BUILD)/cosim_smoke.log

rtl-check: rtl-lint rtl-synth rtl-read rtl-reset rtl-smoke rtl-smoke-vl cosim-smoke

# ---- the logic's self-checking bench around the C++ loop model ----
#   make logic-tb        build/logic_tb_work/logic_tb (links the model's library)
#   make logic-bench     runs tb/logic_bench.sh: reset_unknowns, smoke_failures, failures

LOGIC_TB_WORK := build/logic_tb_work
LOGIC_TB_SRC  := $(sort $(wildcard tb/logic_*.cpp))
LOGIC_TB_OBJ  := $(patsubst tb/%.cpp,$(LOGIC_TB_WORK)/obj/%.o,$(LOGIC_TB_SRC))

# this file is read before model/Makefile.frag: its build folder is named here for the
# prerequisites below, with the same default
MODEL_BUILD ?= build/model

.PHONY: logic-tb logic-bench

$(LOGIC_TB_WORK)/obj/%.o: tb/%.cpp $(MODEL_BUILD)/vl/libVvanramp_logic.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Itb -c -o $@ $<

$(LOGIC_TB_WORK)/logic_tb: $(LOGIC_TB_OBJ) $(MODEL_BUILD)/libvanramp_model.a $(MODEL_BUILD)/vl/libVvanramp_logic.a
	$(CXX) -O2 -o $@ $(LOGIC_TB_OBJ) $(MODEL_LIBS)

logic-tb: $(LOGIC_TB_WORK)/logic_tb

logic-bench:
	bash tb/logic_bench.sh

-include $(wildcard $(LOGIC_TB_WORK)/obj/*.d)
