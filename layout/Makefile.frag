# the drawn ring: Magic runs the layout script, which writes build/layout/vr_ring.gds
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/vr_ring.gds $(BUILD)/layout/vr_ring.spice

$(BUILD)/layout/vr_ring.gds: layout/vr_ring.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/vr_ring.tcl > $(BUILD)/layout/magic.log 2>&1
	@grep -q '^clashes 0$$' $(BUILD)/layout/magic.log || { tail -20 $(BUILD)/layout/magic.log; rm -f $@; exit 1; }
	@test -s $@

# the schematic that the drawing is matched against: vr_ring without its wire-load estimates,
# which the extraction replaces
$(BUILD)/layout/vr_ring.spice: analog/vr_ring.spice
	@mkdir -p $(BUILD)/layout
	sed '/^C_[pn][123] .* wire load estimate$$/d' $< > $@
	@test $$(grep -c '^C' $@) -eq 0
