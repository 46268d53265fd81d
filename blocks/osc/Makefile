# blocks/osc: `make netlist` regenerates osc.spice (with the apf cells it instantiates).
.PHONY: netlist
netlist: osc.spice
osc.spice: osc_amp.sch osc_bias.sch ../apf/apf.sch
include ../netlist.mk

# `make loopgain CORNER=ss VC=0.7`: the loop's small-signal gain broken at S1's input; prints each
# 0-degree crossing (slow mode, main mode, parasitic mode), the loop gain there and each element's
# phase (docs/osc-analysis.md s.9.1, s.10.2, s.11).
CORNER ?= tt
VC     ?= 0.7
ROOT   := $(abspath ../..)
.PHONY: loopgain
loopgain:
	@d=$$(mkdir -p $(ROOT)/build/run && mktemp -d $(ROOT)/build/run/loopgain-XXXXXX) && \
	m=$$($(ROOT)/.venv/bin/python -c "from napto.pdk import trimmed_include; print(trimmed_include('$(CORNER)'))") && \
	sed -e "s|MODELS|$$m|" -e 's|ROOT|$(ROOT)|' -e 's/VCV/$(VC)/' bench/loopgain.spice > $$d/deck.spice && \
	cp $(ROOT)/blocks/.spiceinit $$d/ && \
	cd $$d && HOME=$$d ngspice -b deck.spice 2>&1 | grep -E '^(f0|loop_gain|s1_deg|b_deg|s2_deg|g_deg) '
