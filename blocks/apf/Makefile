# blocks/apf: `make netlist` regenerates apf.spice from apf.sch.
.PHONY: netlist
netlist: apf.spice
include ../netlist.mk
