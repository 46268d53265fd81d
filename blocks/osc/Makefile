# blocks/osc: `make netlist` regenerates osc.spice (with the apf cells it instantiates).
.PHONY: netlist
netlist: osc.spice
osc.spice: osc_amp.sch osc_bias.sch ../apf/apf.sch
include ../netlist.mk
