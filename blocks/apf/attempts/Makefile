# The recorded design attempts of the all-pass section (docs/apf-attempts.md), each a netlist and
# a size file under this folder; the block itself (blocks/apf/apf.spice) is not changed by them.
#   make -C blocks/apf/attempts            spec table at tt, ss, ff (napto check, schematic view,
#                                          full VC grid) and Monte Carlo (napto mc) of every attempt
#   make -C blocks/apf/attempts full       the full corner set of the attempts in FULL
#   make -C blocks/apf/attempts A=a02      one attempt
#   make -C blocks/apf/attempts chosen-netlist   chosen/apf_chosen.spice from chosen/apf_chosen.sch
#                                          (xschem, as blocks/netlist.mk does for the blocks)
# Printed tables go to build/attempts/<id>.{check,mc,full}.txt; each run's JSON report to
# build/check/attempts/ and build/mc/attempts/ (never read by napto unmet).
ROOT  := $(abspath ../../..)
NAPTO ?= $(ROOT)/.venv/bin/napto
OUT   := $(ROOT)/build/attempts

# id:netlist:size file (ids as in docs/apf-attempts.md)
ATTEMPTS := \
  a00:../apf.spice:../apf_params.spice \
  a01:shape/apf_a1_fbb.spice:shape/apf_a1_fbb_params.spice \
  a02:shape/apf_best.spice:shape/apf_best_params.spice \
  a03:shape/apf_a4_l05.spice:shape/apf_a4_l05_params.spice \
  a04:shape/apf_a3_k.spice:shape/apf_a3_k_params.spice \
  a05:level/apf_l1_m1mi.spice:level/apf_l1_m1mi_params.spice \
  a06:level/apf_l2_bigc.spice:level/apf_l2_bigc_params.spice \
  a07:level/apf_level.spice:level/apf_level_params.spice \
  a08:bias/apf_bias.spice:bias/apf_bias_params.spice \
  a09:bias/apf_bias.spice:bias/apf_bias_params_narrowm1.spice \
  a10:bias/apf_bias_m1bp.spice:bias/apf_bias_params_m1bp.spice \
  a11:loop/apf_l2_beta.spice:loop/apf_l2_beta_params.spice \
  a12:loop/apf_l3_rw.spice:loop/apf_l3_rw_params.spice \
  a13:vcr/vcr1_x8.spice:vcr/vcr1_x8_params.spice \
  a14:vcr/vcr1_x32.spice:vcr/vcr1_x32_params.spice \
  a15:vcr/vcr1_x32_lowwl.spice:vcr/vcr1_x32_lowwl_params.spice \
  a16:vcr/vcr3_x64_rp.spice:vcr/vcr3_x64_rp_params.spice \
  a17:vcr/vcr3_x54_rp.spice:vcr/vcr3_x54_rp_params.spice \
  a18:match/match_a1_area.spice:match/match_a1_area_params.spice \
  a19:match/match_a2_wl.spice:match/match_a2_wl_params.spice \
  a20:match/match_a3_rp.spice:match/match_a3_rp_params.spice \
  a21:match/apf_match.spice:match/apf_match_params.spice \
  a22:vcr/vcr2_m4par.spice:vcr/vcr2_m4par_params.spice \
  a23:vcr/vcr3_x64_rp_m4.spice:vcr/vcr3_x64_rp_m4_params.spice \
  a24:chosen/chosen_s1_combine.spice:chosen/chosen_s1_combine_params.spice \
  a25:chosen/chosen_s2_pulldown.spice:chosen/chosen_s2_pulldown_params.spice \
  a26:chosen/chosen_s3_w315.spice:chosen/chosen_s3_w315_params.spice \
  a27:chosen/apf_chosen.spice:chosen/apf_chosen_params.spice \
  a28:chosen/apf_chosen.spice:chosen/apf_sized_params.spice
# the attempts whose full corner set is recorded
FULL := a00 a02 a10 a11 a21 a26 a27 a28
A ?=

pick = $(if $(A),$(filter $(A):%,$(ATTEMPTS)),$(1))

.PHONY: all check mc full chosen-netlist
all: check mc

check mc:
	@mkdir -p $(OUT); for a in $(call pick,$(ATTEMPTS)); do set -- $$(echo $$a | tr ':' ' '); \
	  echo "$@ $$1 ($$2, $$3)"; \
	  if [ $@ = check ]; then $(NAPTO) check --block apf --netlist $$2 --params $$3 --corners tt,ss,ff; \
	  else $(NAPTO) mc --netlist $$2 --params $$3; fi > $(OUT)/$$1.$@.txt 2>/dev/null; \
	  tail -n 1 $(OUT)/$$1.$@.txt; done

full:
	@mkdir -p $(OUT); for a in $(call pick,$(filter $(addsuffix :%,$(FULL)),$(ATTEMPTS))); do \
	  set -- $$(echo $$a | tr ':' ' '); echo "full $$1 ($$2, $$3)"; \
	  $(NAPTO) check --block apf --netlist $$2 --params $$3 --full > $(OUT)/$$1.full.txt 2>/dev/null; \
	  tail -n 1 $(OUT)/$$1.full.txt; done

# The chosen attempt's netlist (step 4) is generated from its schematic, as blocks/netlist.mk does for
# apf.spice: xschem with the kit's xschemrc and HOME in build/xschem/attempts; the subcircuit keeps
# the block's name apf (xschem names it after the file, apf_chosen).
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XOUT     := $(ROOT)/build/xschem/attempts

chosen-netlist: chosen/apf_chosen.spice

chosen/apf_chosen.spice: chosen/apf_chosen.sch
	mkdir -p $(XOUT)/home/.xschem
	HOME=$(XOUT)/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(XOUT) \
	  --tcl "set top_subckt 1; append XSCHEM_LIBRARY_PATH :$(ROOT)/blocks" $<
	sed -e 's/^\*\*\.subckt apf_chosen /.subckt apf /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e 's|^\*\* sch_path: .*|** generated from $< by `make chosen-netlist` (xschem): do not edit|' \
	    $(XOUT)/apf_chosen.spice > $@
