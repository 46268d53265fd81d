# blocks/apf: regenerate the netlist from the schematic (xschem, the kit's xschemrc).
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
OUT      := ../../build/xschem

.PHONY: netlist
netlist: apf.spice

apf.spice: apf.sch
	mkdir -p $(OUT)
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(OUT) --tcl "set top_subckt 1" apf.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e 's|^\*\* sch_path: .*|** generated from apf.sch by `make netlist` (xschem): do not edit|' \
	    $(OUT)/apf.spice > $@
