# the C++ loop model around the Verilated logic (include model/Makefile.frag)
#   make model        build/model/vanramp_model and build/model/libvanramp_model.a
#   make model-test   the model's own tests
# A bench that links the model adds MODEL_CXXFLAGS to its compile and MODEL_LIBS to its link.

MODEL_RTL_DIR ?= rtl
MODEL_BUILD   ?= build/model
MODEL_RTL     := $(sort $(wildcard $(MODEL_RTL_DIR)/*.sv))
MODEL_VL      := $(MODEL_BUILD)/vl
MODEL_GEN     := $(MODEL_BUILD)/gen
MODEL_LIB_SRC := $(filter-out model/main.cpp model/test_model.cpp,$(wildcard model/*.cpp))
MODEL_OBJ     := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_LIB_SRC))
MODEL_VL_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

# never -march=native: gcc 12 miscompiles under it
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -MMD -Imodel -isystem $(MODEL_VL) -I$(MODEL_GEN) \
                  -isystem $(MODEL_VL_ROOT)/include -isystem $(MODEL_VL_ROOT)/include/vltstd
MODEL_LIBS := $(MODEL_BUILD)/libvanramp_model.a $(MODEL_VL)/libVvanramp_logic.a \
              $(MODEL_VL)/libverilated.a -pthread -latomic

.PHONY: model model-test

model: $(MODEL_BUILD)/vanramp_model

$(MODEL_VL)/libVvanramp_logic.a: $(MODEL_RTL)
	@test -n "$(MODEL_VL_ROOT)" || (echo "verilator not found"; false)
	rm -rf $(MODEL_VL) && mkdir -p $(MODEL_VL)
	verilator --cc --top-module vanramp_logic --public-flat-rw --Mdir $(MODEL_VL) $(MODEL_RTL) \
	  > $(MODEL_VL)/verilate.log 2>&1 || (tail -30 $(MODEL_VL)/verilate.log; false)
	$(MAKE) -C $(MODEL_VL) -f Vvanramp_logic.mk -j2 OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
	  > $(MODEL_VL)/build.log 2>&1 || (tail -30 $(MODEL_VL)/build.log; false)

# the control's state names, from its enum
$(MODEL_GEN)/vr_states.inc: $(MODEL_RTL_DIR)/vr_ctl.sv
	@mkdir -p $(@D)
	sed -n "s/.*S_\([A-Z0-9_]*\) *= *[0-9]*'d\([0-9]*\).*/{\2, \"\1\"},/p" $< > $@
	echo '{-1, "unknown"},' >> $@

$(MODEL_BUILD)/obj/logic.o: $(MODEL_VL)/libVvanramp_logic.a $(MODEL_GEN)/vr_states.inc

$(MODEL_BUILD)/obj/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_BUILD)/libvanramp_model.a: $(MODEL_OBJ)
	rm -f $@ && ar rcs $@ $^

$(MODEL_BUILD)/vanramp_model: $(MODEL_BUILD)/obj/main.o $(MODEL_BUILD)/libvanramp_model.a $(MODEL_VL)/libVvanramp_logic.a
	$(CXX) -O2 -o $@ $< $(MODEL_LIBS)

$(MODEL_BUILD)/test_model: $(MODEL_BUILD)/obj/test_model.o $(MODEL_BUILD)/libvanramp_model.a $(MODEL_VL)/libVvanramp_logic.a
	$(CXX) -O2 -o $@ $< $(MODEL_LIBS)

model-test: $(MODEL_BUILD)/test_model
	$(MODEL_BUILD)/test_model

-include $(wildcard $(MODEL_BUILD)/obj/*.d)
