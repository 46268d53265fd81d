# Shared by the blocks' Makefiles: SPICE netlist from an xschem schematic, with the kit's
# xschemrc and blocks/ on the symbol path; the top cell becomes a .subckt.
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
OUT      ?= $(BLOCKS)/../build/xschem

# xschem runs with HOME in OUT (its own .xschem there): the user's dotfiles are neither read nor
# written. The netlist holds no absolute path (sym_path comments are made relative to the repo).
%.spice: %.sch
	mkdir -p $(OUT)/home/.xschem
	HOME=$(OUT)/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(OUT) \
	  --tcl "set top_subckt 1; append XSCHEM_LIBRARY_PATH :$(BLOCKS)" $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e 's|^\*\* sch_path: .*|** generated from $< by `make netlist` (xschem): do not edit|' \
	    -e 's|^\*\* sym_path: .*/blocks/|** sym_path: blocks/|' \
	    $(OUT)/$*.spice > $@
