# blocks/osc: `make netlist` regenerates osc.spice (with the apf cells it instantiates).
.PHONY: netlist
netlist: osc.spice
osc.spice: osc_buf.sch osc_gain.sch ../apf/apf.sch
include ../netlist.mk
