# corner crossings, outside CI (make -j2 crossings)

CROSSINGS_DIR   := $(BUILD)/crossings_work
CROSSINGS_EXTRA := $(CROSSINGS_DIR)/crossings.toml
CROSSINGS_AT    := slow_cold fast_hot_low ss_lowrc
CROSSINGS_ALL   := $(CROSSINGS_AT) ff_highrc
CROSSINGS_DIV   := ss_lowrc slow_cold ff_highrc
CROSSINGS_HIGH  := bias bbpd prop buf
CROSSINGS_RUNS  := $(foreach at,$(CROSSINGS_AT),blocks_$(at)) $(foreach at,$(CROSSINGS_ALL),duty_$(at) dac_$(at)) \
  $(foreach at,$(CROSSINGS_DIV),div_$(at)) $(foreach bench,$(CROSSINGS_HIGH),$(bench)_ff_highrc) ring_slow_cold buf_slow_cold

# --at sets vdd, temp and deck parameters only, so the passives crossings are corners of a
# configuration that adds them to the project's
CROSSINGS_CONFIG_slow_cold    := signoff/vanramp.toml
CROSSINGS_CONFIG_fast_hot_low := signoff/vanramp.toml
CROSSINGS_CONFIG_ss_lowrc     := $(CROSSINGS_EXTRA)
CROSSINGS_CONFIG_ff_highrc    := $(CROSSINGS_EXTRA)
CROSSINGS_CORNER_slow_cold    := --corner slow --at temp=-40
CROSSINGS_CORNER_fast_hot_low := --corner fast --at vdd=1.71 --at temp=125
CROSSINGS_CORNER_ss_lowrc     := --corner ss_lowrc
CROSSINGS_CORNER_ff_highrc    := --corner ff_highrc

# signoff takes 0 samples or 2 and more, and samples every bench without rows as well, so
# duty runs on its own with 2 and the other blocks run without mismatch
CROSSINGS_BENCHES_blocks := bias bbpd prop ring buf
CROSSINGS_BENCHES_duty   := duty --samples 2
CROSSINGS_BENCHES_dac    := dac
CROSSINGS_BENCHES_div    := div
CROSSINGS_BENCHES_bias   := bias
CROSSINGS_BENCHES_bbpd   := bbpd
CROSSINGS_BENCHES_prop   := prop
CROSSINGS_BENCHES_ring   := ring
CROSSINGS_BENCHES_buf    := buf

.PHONY: crossings

crossings: $(foreach run,$(CROSSINGS_RUNS),$(CROSSINGS_DIR)/$(run).log)
	@for run in $(CROSSINGS_RUNS); do grep -v '^Not a sign-off' $(CROSSINGS_DIR)/$$run.log; done

$(CROSSINGS_EXTRA):
	@mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/vanramp.toml"' \
	  '[[corner]]' 'name = "ss_lowrc"' 'process = "ss"' 'vdd = 1.71' 'temp = 125' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ff_highrc"' 'process = "ff"' 'vdd = 1.89' 'temp = -40' 'res = "high"' 'cap = "high"' > $@

# the log is moved into place only when signoff finishes, so a broken run is made again
define CROSSINGS_RULE
$(CROSSINGS_DIR)/$(1)_$(2).log: | $(CROSSINGS_EXTRA)
	signoff sim $(CROSSINGS_CONFIG_$(2)) $(CROSSINGS_BENCHES_$(1)) $(CROSSINGS_CORNER_$(2)) -j 1 \
	  --out $(CROSSINGS_DIR)/$(1)_$(2) > $(CROSSINGS_DIR)/$(1)_$(2).part 2>&1 \
	  && mv $(CROSSINGS_DIR)/$(1)_$(2).part $$@ || (tail -20 $(CROSSINGS_DIR)/$(1)_$(2).part; false)
endef

$(foreach at,$(CROSSINGS_AT),$(eval $(call CROSSINGS_RULE,blocks,$(at))))
$(foreach at,$(CROSSINGS_ALL),$(eval $(call CROSSINGS_RULE,duty,$(at)))$(eval $(call CROSSINGS_RULE,dac,$(at))))
$(foreach at,$(CROSSINGS_DIV),$(eval $(call CROSSINGS_RULE,div,$(at))))
$(foreach bench,$(CROSSINGS_HIGH),$(eval $(call CROSSINGS_RULE,$(bench),ff_highrc)))
$(eval $(call CROSSINGS_RULE,ring,slow_cold))
$(eval $(call CROSSINGS_RULE,buf,slow_cold))
