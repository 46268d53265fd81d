# Shared by the blocks' Makefiles: SPICE netlist from an xschem schematic, with the kit's
# xschemrc and blocks/ on the symbol path; the top cell becomes a .subckt.
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
OUT      ?= $(BLOCKS)/../build/xschem

%.spice: %.sch
	mkdir -p $(OUT)
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(OUT) \
	  --tcl "set top_subckt 1; append XSCHEM_LIBRARY_PATH :$(BLOCKS)" $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e 's|^\*\* sch_path: .*|** generated from $< by `make netlist` (xschem): do not edit|' \
	    $(OUT)/$*.spice > $@
