# Layouts drawn by their Magic scripts, in batch with the kit's rc file
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout layout-plots
layout: $(LAYOUTS)

# Magic exits with 0 after a failed script, so the rule checks what it wrote.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	test -s $@ && test -s build/layout/$*.mag || { tail -20 build/layout/$*.log; exit 1; }

layout-plots: $(LAYOUTS) ; for cell in $(basename $(notdir $(LAYOUTS))); do $(or $(PYTHON_EXE),python3) doc/plot_layout.py $$cell || exit 1; done
