# Drawn slice, built before sign-off reads it

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_GDS := $(BUILD)/layout/kersa_slice.gds

ALL_TARGETS += $(SLICE_GDS)

.PHONY: layout
layout: $(SLICE_GDS)

# Magic writes its cell files where it runs, so it runs in the build folder.
$(SLICE_GDS): layout/kersa_slice.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	@grep -q "^slice:" $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }
	@test -s $@
