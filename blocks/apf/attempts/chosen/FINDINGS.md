# APF section: the combined design (held well bias + matched VCR), `apf_chosen`

The all-pass section built from sky130_fd_pr kit devices only, combining the current-holding well
bias of `../loop/apf_l2_beta` (native beta-multiplier reference, replica loop, native source follower on
M2's well BP) with the matched VCR of `../match/apf_match` (14 x 16.5/0.9 um nfet_03v3_nvt in series,
XRP 8 x 80 um res_high_po_0p69 across it), then fixed so that the supply current holds at the hot
corners, re-tuned, and (step 4) with the loop's largest mismatch terms enlarged. m = 24/4 = 6 (-16.8 dB) is kept (`../level/FINDINGS.md`: the level row is not
reachable together with the others in this topology at 0.9 V).

## Summary

| figure | step 1 `chosen_s1_combine` | step 2 `chosen_s2_pulldown` | step 3 `chosen_s3_w315` | **step 4 `apf_chosen` (final)** |
|---|---|---|---|---|
| Idd worst over the 19 conditions | 328 uA (ff@85C) FAIL | 266 uA (ff@85C) FAIL | 248 uA (ff@85C) pass | **247 uA (ff@85C) pass** |
| all-pass at every VC of the band, 19 conditions | yes | yes | yes | **yes** |
| phase at fp tt / ss / ff [deg] | 2.0 / 4.7 / 1.3 | 2.8 / 1.6 / 4.1 | 4.2 / 1.5 / 4.6 (pass) | **4.6 / 2.2 / 4.8 (pass)** |
| phase fails (of 19) | 7 (worst ss@-40C 13.1) | 8 (worst ss@-40C 8.2) | 7 (worst ss@-40C 10.2) | 9 (worst tt@-40C 13.7) |
| flatness tt / ss / ff [dB] | 0.39 / 1.13 / 0.99 | 0.80 / 0.34 / 1.53 | 1.18 / 0.12 / 1.91 | 1.12 / 0.06 / 1.87 |
| fp range tt / ss / ff [MHz] | 1.27-22.2 / 1.17-21.8 / 1.43-23.0 | 1.25-22.2 / 1.14-21.6 / 1.40-22.9 | 1.33-23.2 / 1.22-22.6 / 1.48-24.0 | 1.28-23.0 / 1.18-22.4 / 1.43-23.8 |
| fp_low fails / fp_high fails (of 19) | 3 / 5 | 2 / 6 | 3 / 2 | 3 / 3 |
| THD worst tt/ss/ff; full set | 1.9 %; ss@-40C 3.9 % | 2.1 %; ss@-40C 4.5 % | 2.2 %; ss@-40C 4.4 %, tt@-40C 3.3 % | 2.3 %; ss@-40C 4.6 %, tt@-40C 3.4 % |
| noise worst (full set) [nV/rtHz] | 38.7 (ll) | 37.6 (tt@85C) | 38.6 (tt@85C) | 35.6 (tt@85C) |
| fp_match (tt_mm, 30 runs) | 8.36 % | - | 8.21 % | **6.46 %** |
| area estimate [mm2] | 0.0148 | 0.0145 | 0.0143 | 0.0144 |

Priority by priority, the final design (step 4): (1) **Idd <= 250 uA and an all-pass at every VC of the
band at all 19 conditions: met** (Idd 37-247 uA). (2) Phase at fp within 5 deg at tt/ss/ff (4.6 / 2.2 /
4.8), and at 10 of the 19 conditions; it fails at sf, hh, lh, tt@-40C, tt@85C, ss@-40C, ff@85C, tt@0.945V,
ff@-40C@0.945V. (3) Flatness passes at ss, hl, tt@0.855V, ss@85C@0.855V only (worst 3.38 dB at ss@-40C).
(4) fp range passes at 13 of 19 conditions (fp_low fails at ff@85C 2.03, tt@0.855V 2.21, ss@85C@0.855V
2.57 MHz; fp_high at hh 19.98, tt@85C 19.4 and ss@85C 18.7 MHz). (5) fp_match 6.46 % (step 3 8.21 %): the
per-section bias loop's device mismatch still dominates; the sense device and the replica carry most of
it, and enlarging them further costs the phase or the hot current (step 4). (6) Noise passes everywhere
(<= 35.6 nV/rtHz), THD passes at 17 of 19 (fails cold: tt@-40C 3.4 %, ss@-40C 4.6 %).

## Files and commands

| step | netlist | parameters |
|---|---|---|
| 1 loop bias + matched VCR, not re-tuned | `chosen_s1_combine.spice` | `chosen_s1_combine_params.spice` |
| 2 + BP pull-down, follower 5 um, W 340 um | `chosen_s2_pulldown.spice` | `chosen_s2_pulldown_params.spice` |
| 3 W 315 um, C and CL re-tuned, sink 4 um | `chosen_s3_w315.spice` | `chosen_s3_w315_params.spice` |
| 4 (final) sense XMN a 2 x 2 array, replica x2 | `apf_chosen.spice` | `apf_chosen_params.spice` |

**Schematic.** Step 4's netlist `apf_chosen.spice` is generated from the xschem schematic
`apf_chosen.sch` (every device with the kit's symbols, pins VDD VSS IN VC OUT as `../../apf.sch`, so
`../../apf.sym` fits it; picture `apf_chosen_sch.png`): `make -C blocks/apf/attempts chosen-netlist`
(xschem in batch with the kit's xschemrc, as `blocks/netlist.mk` does for `apf.spice`; the subcircuit
is renamed `apf`). Edit the schematic, not the netlist. It is the same circuit as the netlist
`make_netlist.py` wrote before (76 devices, nodes, models and parameters equal device by device;
netgen: unique match, no property error; identical `napto check` table at tt/ss/ff).

Steps 1-3 and the four parameter files are written by `make_netlist.py` (run `python3 make_netlist.py` in this folder; the
`STEPS` list at its end holds each step's parameters, `NETKW` the netlist options of step 4). Benches: `bench_op.spice` (operating point at
tt, -40/27/85 C), `run_op.py` (the same operating point at the process / temperature / supply
conditions of the full set, decks in `op_tmp/`), `bench_tran.spice` (start-up with 1 us and 10 us
supply ramps, +5 % supply step). Raw outputs in `results/` (`*.ci.txt`, `*.full.txt`, `*.mc.txt`,
`op_chosen.txt` / `op_chosen_s3_w315.txt`, `tran.log` / `tran_s3_w315.log`, step 4 / step 3).

Every table below is the output of (repository root):

    taskset -c 2,3,4,5 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/chosen/NAME.spice --params blocks/apf/attempts/chosen/NAME_params.spice --corners tt,ss,ff
    taskset -c 2,3,4,5 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/chosen/NAME.spice --params blocks/apf/attempts/chosen/NAME_params.spice --full
    taskset -c 2,3,4,5 .venv/bin/napto mc --netlist blocks/apf/attempts/chosen/NAME.spice --params blocks/apf/attempts/chosen/NAME_params.spice --jobs 4
    cd blocks/apf/attempts/chosen && taskset -c 2,3,4,5 ngspice -b bench_op.spice
    cd blocks/apf/attempts/chosen && python3 run_op.py apf_chosen.spice apf_chosen_params.spice
    cd blocks/apf/attempts/chosen && taskset -c 2,3,4,5 ngspice -b bench_tran.spice

(`napto mc` exits non-zero when a row fails; gain_level fails in every run, m = 6.) Sweeps between the
recorded steps used the same characterisation as `napto check` called from Python over parameter files
(scratch, `build/attempts_chosen/`: `gen.py`, `sw.py`, `op.py`; for step 4 `fq.py` (`--full` on a copy of
step 4 with parameter overrides), `mcq2.py` (`napto mc` likewise), `opq.py` (`run_op.py` likewise),
`sens.py`/`sens2.py` (the sensitivity runs)); their figures equal the command's.

**Netlist.** `.subckt apf VDD VSS IN VC OUT`; XM1, XM2 (nfet_01v8_lvt, `apf_wb` x `apf_lb`, `apf_nfb`
fingers; M2's bulk on the isolated well BP, M1's bulk on X); the VCR XM3, XM3B .. XM3N (14 nfet_03v3_nvt
in series, `apf_wr` x `apf_lr`, gate VC, bulk VSS); XRP_1..8 (res_high_po_0p69, `apf_rpl`) from Y to X;
XC1 (cap_mim_m3_1 side `apf_cw`, IN to Y); XC2 (lead MiM side `apf_cl`, X to OUT); XR2_1..4 and XR1_1..24
(res_high_po_1p41, one length `apf_ru`), dummies XRD_1/2. Well bias: reference XMPR/XMPB (pfet_01v8_lvt)
XMNR/XMNK (natives, K = 8) XRR_1..4 (res_high_po_0p35, `apf_brl`); replica XMR1/XMR2 (`apf_bwr` x `apf_lb`;
steps 1-3 3.75 um: 1/100 of the buffer at W 375 um, 1/84 at 315 um; step 4 7.5 um, 1/42; XMR2 in BP); sense
XMN (in BP; step 4: XMN and XMN2 in series, node xmns1, each `apf_bwn` x `apf_bln2`) and target XMPO on the loop node GF; XCG (MiM on GF, side `apf_bcg`);
native follower XMF (VDD to BP, gate GF, `apf_bwf`), native sink XMS (BP to VSS, mirror of the
reference, `apf_bws`); **pull-down** (steps 2-4): XMPL (pfet diode from VDD) and XMPI (pfet, gate GF) in
series into the lvt diode XMNI, mirrored by XMD (nfet_01v8_lvt, BP to VSS, `apf_bwd`). No ideal
element inside the subcircuit.

## Step 1: loop bias + matched VCR (`chosen_s1_combine`)

**Idea.** apf_l2_beta's bias (BP set by a replica loop through a native follower: BP low-impedance at
all frequencies and raised when cold) under apf_match's VCR, C 16.6 um (0.56 pF), CL 6.5 um (86 fF),
W 375 um, unchanged otherwise, to see what the combination keeps.

**Hand analysis.** The VCR's gate capacitance (0.49-0.62 pF, half of it at Y) was absorbed in
apf_match by C 0.48 -> 0.56 pF and CL 61 -> 86 fF at BP = 0.36 V; the loop puts BP at 0.36 V at tt 27 C
too, so tt is expected as apf_match (flatness 0.38 dB, phase 2.1 deg). At ss the loop raises the
buffer from 90 to 112 uA (BP 0.47 V), so the one CL tuned for 90 uA over-leads a little less than
the ss delay asked in apf_l2_beta. The hot current is the loop's: ff@85C at its floor, BP = 0.155 V,
Ibuf 308 uA (op); the follower (40/0.9 um native) cannot pull BP lower because its gate GF is at
its floor (0.07 V) and the native still carries the 12.4 uA sink current at Vgs = -0.08 V.

**tt / ss / ff:**

```
row            brief                 limit      unit     tt        ss        ff       margin    result  
-------------  --------------------  ---------  -------  --------  --------  -------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9      +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.274     1.173     1.426    +0.574    pass    
fp_high        2 to 20 MHz           >= 20      MHz      22.23     21.75     22.97    +1.75     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.72 !  -16.8 !  -6.8      FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3949    1.133 !   0.985 !  -0.633    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.022     4.686     1.326    +0.314    pass    
thd            <= 3 %                <= 3       %        1.545     1.939     1.241    +1.06     pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  35.28     38.07     30.88    +1.93     pass    
idd            <= 250 uA             <= 250     uA       143.7     111.6     185.9    +64.1     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01484   0.01484   0.01484  +0.00516  pass    
```
**Full set:**

```
row            brief                 limit      unit     tt        ss        ff       sf       fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  --------  -------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9      0.9      0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.274     1.173     1.426    1.789    1         1.701     0.9998    1.288     1.313     0.9523    1.748     0.9257    1.549     0.9931    2.165 !   2.221 !    0.8537     2.492 !        0.7389          -0.492    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      22.23     21.75     22.97    23.7     21.26     26.33     19.23 !   24.49     20.51     29.93     18.65 !   30.23     18.01 !   30.28     19.7 !    25.09      19.66 !    20.05          26.58           -1.99     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.72 !  -16.8 !  -16.8 !  -16.71 !  -16.76 !  -16.77 !  -16.77 !  -16.76 !  -16.69 !  -16.81 !  -16.58 !  -16.78 !  -16.74 !  -16.83 !  -16.75 !   -16.78 !   -16.76 !       -16.76 !        -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3949    1.133 !   0.985 !  1.308 !  1.952 !   2.071 !   1.729 !   1.525 !   1.097 !   1.68 !    1.002 !   3.756 !   0.2946    0.8068 !  1.485 !   1.324 !    0.909 !    1.097 !        0.5709 !        -3.26     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.022     4.686     1.326    2.746    7.599 !   8.276 !   5.408 !   6.18 !    2.726     8.537 !   2.117     13.07 !   1.293     3.893     2.621     5.574 !    2.508      4.417          1.346           -8.07     FAIL    
thd            <= 3 %                <= 3       %        1.545     1.939     1.241    1.146    2.155     1.696     1.453     1.595     1.518     2.885     0.9612    3.885 !   1.194     2.273     0.7648    1.847      1.319      1.436          1.936           -0.885    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  35.28     38.07     30.88    20.8     31.64     38.74     31.17     37.74     32.67     33.78     33.88     26.38     38.47     31.35     21.26     34.06      32.4       28.56          29.24           +1.26     pass    
idd            <= 250 uA             <= 250     uA       143.7     111.6     185.9    193.8    106.3     162.2     130.3     130.3     162.2     76.81     231       53.06     181.3     99.84     328.4 !   127.9      161.2      164.6          113.2           -78.4     FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.01484   0.01484   0.01484  0.01484  0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484   0.01484    0.01484    0.01484        0.01484         +0.00516  pass    
```
**Monte Carlo:**

```
napto mc apf @ tt_mm: 30 runs, seed 1, 6.8 s  (attempt: blocks/apf/attempts/chosen/chosen_s1_combine.spice, blocks/apf/attempts/chosen/chosen_s1_combine_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.77    0.0294    -16.83    0.0%  dB
  gain_flatness          <= 0.5    0.3746     0.127    0.6492   83.3%  dB
  phase_fp               <= 5.0     1.892     0.582      3.07  100.0%  deg
  fp_match               <= 1.0                          8.36    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        8.36 | 6.91
    VC 0.55       7.49 | 6.26
    VC 0.6        5.94 | 4.95
    VC 0.65       4.56 | 3.74
    VC 0.7        3.56 | 2.84
    VC 0.75       2.86 | 2.21
    VC 0.8        2.36 | 1.78
    VC 0.85       1.99 | 1.46
```
**Reading.** Every condition is an all-pass at every VC (the matched VCR's apf_match had no figure at
ss@-40C: the loop's cold BP of 0.61 V brings it back). tt/ss/ff as apf_match (phase 2.0 / 4.7 / 1.3 deg,
flatness 0.39 / 1.13 / 0.99 dB). Idd fails only at ff@85C (328 uA). fp_match is 8.4 % against apf_match's
1.26 %: the section's own loop adds its device mismatch to BP (section 5).

## Step 2: a pull-down on BP and a narrow follower (`chosen_s2_pulldown`)

**Idea.** Let BP go lower when hot: (a) a narrower follower lowers the floor BP = V(GF)min - Vgs(Isink);
(b) a pull-down that conducts only when GF nears its floor; (c) a narrower buffer for the rest.

**Hand analysis** (native follower bench, `build/attempts_chosen/nvt_*.spice`; stack current from
`../loop/FINDINGS.md` section 0):
- Native 40/0.9 um at ff, 85 C with its gate at 0 V: BP = 0.131 V at 5 uA, 0.075 V at 20 uA: the floor
  moves n Ut ln 10 = 1.3 x 30.7 mV x 2.3 = 92 mV per decade of current density. 40 -> 5 um is 0.9
  decade: about 80 mV lower floor at the same current. At -40 C the same ratio costs only
  1.3 x 20 mV x ln 8 = 54 mV of headroom at the top (GF reaches ~0.80 V; BP at ss@-40C 0.611 -> 0.572 V).
- Pull-down: XMPL (diode) and XMPI (gate GF) in series need 0.9 V - V(GF) > |Vsg,PL| + |Vsg,PI|, about
  2 x 0.35-0.4 V in weak inversion: the stack is off while GF is above ~0.2-0.4 V (every cold and
  nominal condition) and turns on as GF falls to its floor; XMNI/XMD (1 : 40) mirror it into BP.
  Measured (step 3 sizes): 0.12 uA at tt 27 C, 0 at -40 C, 3.8 uA at tt@85C, 15.3 uA at ff@85C
  (BP 0.065 V there instead of 0.155 V).
- Stack current at ff@85C: 234 uA at BP = 0, 279 uA at 0.1 V (W 375 um): about 0.45 uA/mV. Even with
  BP at ~0.05 V the loop's PTAT target (Iref 1.91 uA at ff@85C against 1.30 uA at tt 27 C) asks
  ~250 uA of a 375 um buffer, so W must fall to about 375 x 225 / 265 = 320 um for 250 uA with the
  bias overhead (follower, sink, pull-down, replica and reference 20-28 uA hot).
- Narrower buffer: C must follow Cin, but the all-pass at ss@-40C (top of the band, fp ~31 MHz, on
  a starved buffer) needs C >= ~16.6 um and CL >= ~6.5 um: W 340-350 with C 15.8-16.0 um lost it
  (no figure at some VCs at ss@-40C), C 16.6 um kept it.

**Sweep** (full set; worst Idd, phase fails, all-pass):

| variant | Idd ff@85C | all-pass everywhere | phase tt/ss/ff |
|---|---|---|---|
| step 1, follower 10 / 5 um, no pull-down | 303 / 291 uA | yes | 1.9 / 4.5 / 1.4 |
| W 340, C 15.8, follower 2 um, pull-down XMD 20 um | 253 uA | no (ss@-40C) | 2.5 / 4.8 / 1.2 |
| W 350, C 16.0 / 16.3, follower 5 / 10 um | 271 / 285 uA | no (ss@-40C) / yes | 2.5 / 5.0 / 0.9 |
| **W 340, C 16.6, CL 6.5, follower 5 um, XMD 40 um (recorded)** | **266 uA** | **yes** | **2.8 / 1.6 / 4.1** |

**tt / ss / ff:**

```
row            brief                 limit      unit     tt        ss       ff        margin    result  
-------------  --------------------  ---------  -------  --------  -------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9      0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.251     1.142    1.396     +0.604    pass    
fp_high        2 to 20 MHz           >= 20      MHz      22.19     21.62    22.94     +1.62     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.75 !  -16.7 !  -16.78 !  -6.78     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.8017 !  0.3409   1.532 !   -1.03     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.816     1.585    4.101     +0.899    pass    
thd            <= 3 %                <= 3       %        1.682     2.108    1.359     +0.892    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.83     32.74    32.75     +5.17     pass    
idd            <= 250 uA             <= 250     uA       126.6     96.68    164.9     +85.1     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01454   0.01454  0.01454   +0.00546  pass    
```
**Full set** (the full-set picture changed: ff@85C 328 -> 266 uA, tt@85C 231 -> 204 uA):

```
row            brief                 limit      unit     tt        ss       ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9      0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.251     1.142    1.396     1.694     0.9526    1.656     0.9859    1.26      1.29      0.9262    1.7       0.886     1.515     0.9782    1.943     2.107 !    0.847      2.364 !        0.7385          -0.364    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      22.19     21.62    22.94     23.59     20.84     26.1      19.28 !   24.37     20.51     29.77     18.58 !   30.02     17.96 !   30.26     19.28 !   24.87      19.64 !    19.86 !        26.59           -2.04     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.75 !  -16.7 !  -16.78 !  -16.78 !  -16.67 !  -16.74 !  -16.75 !  -16.75 !  -16.74 !  -16.64 !  -16.79 !  -16.49 !  -16.76 !  -16.71 !  -16.81 !  -16.72 !   -16.77 !   -16.73 !       -16.74 !        -6.81     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.8017 !  0.3409   1.532 !   1.869 !   1.191 !   1.11 !    2.163 !   0.6109 !  1.623 !   0.9897 !  1.565 !   4.03 !    0.8822 !  0.4239    1.992 !   0.3534     1.433 !    0.1645         1.11 !          -3.53     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.816     1.585    4.101     5.51 !    3.981     4.811     7.713 !   2.826     5.496 !   6.202 !   5.064 !   8.2 !     3.533     2.854     6.467 !   2.042      5.191 !    0.7894         1.852           -3.2      FAIL    
thd            <= 3 %                <= 3       %        1.682     2.108    1.359     1.29      2.363     1.826     1.596     1.731     1.653     3.161 !   1.058     4.478 !   1.304     2.468     0.8693    2.013      1.449      1.566          2.11            -1.48     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.83     32.74    32.75     25.54     28.87     37.46     31.01     37.52     31.8      30.35     37.59     23.11     34.73     30.75     26.53     31.1       33.38      27.02          29.17           +2.41     pass    
idd            <= 250 uA             <= 250     uA       126.6     96.68    164.9     160.9     86.52     142.1     115       115       142.1     64.57     204.4     40.94     159.6     87.45     266.2 !   108.2      142.4      136.3          100             -16.2     FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.01454   0.01454  0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454   0.01454    0.01454    0.01454        0.01454         +0.00546  pass    
```
## Step 3: W 315 um, C and CL re-tuned (`chosen_s3_w315`)

**Idea.** W down to the current budget at ff@85C, C and CL re-tuned for the all-pass at ss@-40C and
the phase at tt/ss/ff; a 4 um sink XMS (half) to lower the follower's standing current.

**Hand analysis.** 266 uA x 315/340 = 246 uA expected at ff@85C (measured 248). Cin falls by 7 %, so
at the same C x = C/(C + Cin) rises and the section over-compensates at tt/ff (flatness peaks, phase
error grows at ff); C 16.6 -> 16.2 um (0.53 pF) restores part of it, and CL 6.5 -> 7.0 um (99 fF, zero
at 1/(2 pi 8.9 kohm 99 fF) = 180 MHz) keeps the lead that the cold corner's all-pass needs.

**Sweep** (W 310-320, full set):

| W, C, CL, sink | Idd ff@85C | all-pass everywhere | phase tt/ss/ff | phase fails | flatness tt/ss/ff |
|---|---|---|---|---|---|
| 320, 16.6, 6.5, 8 um | 252 uA | yes | 3.9 / 3.7 / 5.6 | 9 | 1.12 / 0.19 / 1.83 |
| 320, 16.3, 6.0, 8 um | 252 uA | no (ss@-40C) | 1.6 / 1.6 / 4.2 | 6 | 0.60 / 0.62 / 1.35 |
| 310, 16.6, 6.5 / 7.0, 8 um | 245 uA | yes | 4.4 / 3.1 / 6.3; 5.2 / 2.7 / 6.4 | 9 / 11 | 1.26 / 0.41 / 1.97 |
| 315, 16.3 / 16.4, 6.8, 4 um | 248 uA | yes | 4.5 / 2.1 / 4.8; 4.9 / 2.5 / 5.3 | 8 / 9 | 1.16 / 0.06 / 1.89 |
| **315, 16.2, 7.0, 4 um (kept)** | **248 uA** | **yes** | **4.2 / 1.5 / 4.6** | **7** | **1.18 / 0.12 / 1.91** |

**tt / ss / ff:**

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.327     1.216     1.477     +0.523    pass    
fp_high        2 to 20 MHz           >= 20      MHz      23.18     22.6      23.99     +2.6      pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.74 !  -16.68 !  -16.77 !  -6.77     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.182 !   0.1204    1.905 !   -1.41     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.221     1.5       4.554     +0.446    pass    
thd            <= 3 %                <= 3       %        1.778     2.209     1.46      +0.791    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.7      36.44     33.61     +3.56     pass    
idd            <= 250 uA             <= 250     uA       116.6     89.57     152       +98       pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01428   0.01428   0.01428   +0.00572  pass    
```
**Full set:**

```
row            brief                 limit      unit     tt        ss        ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.327     1.216     1.477     1.813     1.018     1.759     1.045     1.335     1.37      0.9869    1.799     0.949     1.608     1.037     2.053 !   2.267 !    0.8943     2.528 !        0.7792          -0.528    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      23.18     22.6      23.99     24.74     21.9      27.25     20.14     25.38     21.49     30.8      19.48 !   31.06     18.84 !   31.3      20.18     25.96      20.57      20.85          27.63           -1.16     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.74 !  -16.68 !  -16.77 !  -16.77 !  -16.66 !  -16.73 !  -16.74 !  -16.74 !  -16.73 !  -16.63 !  -16.78 !  -16.49 !  -16.75 !  -16.7 !   -16.81 !  -16.71 !   -16.76 !   -16.72 !       -16.73 !        -6.81     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.182 !   0.1204    1.905 !   2.326 !   0.752 !   0.8942 !  2.536 !   0.4245    1.97 !    0.5543 !  1.947 !   3.05 !    1.261 !   0.8358 !  2.32 !    0.3117     1.785 !    0.3503         1.476 !         -2.55     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.221     1.5       4.554     6.049 !   3.504     4.466     9.153 !   2.502     6.638 !   4.737     5.633 !   10.15 !   4.271     2.497     6.856 !   1.956      6.102 !    0.9753         4.948           -5.15     FAIL    
thd            <= 3 %                <= 3       %        1.778     2.209     1.46      1.375     2.475     1.934     1.685     1.835     1.746     3.253 !   1.143     4.434 !   1.388     2.576     0.9434    2.107      1.549      1.667          2.225           -1.43     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.7      36.44     33.61     24.1      28.78     37.53     30.93     37.26     31.91     31.56     38.55     23.97     37.55     30.8      29.31     31.68      33.88      26.01          28.99           +1.45     pass    
idd            <= 250 uA             <= 250     uA       116.6     89.57     152       150.2     81.51     131.3     105.9     105.9     131.3     60.35     188.3     39.09     146.9     80.68     247.6     100.9      131.6      126.6          92.45           +2.39     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428   0.01428    0.01428    0.01428        0.01428         +0.00572  pass    
```
**Monte Carlo:**

```
napto mc apf @ tt_mm: 30 runs, seed 1, 6.9 s  (attempt: blocks/apf/attempts/chosen/chosen_s3_w315.spice, blocks/apf/attempts/chosen/chosen_s3_w315_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.74    0.0308     -16.8    0.0%  dB
  gain_flatness          <= 0.5     1.153    0.0821     1.276    0.0%  dB
  phase_fp               <= 5.0     3.959     0.398     4.734  100.0%  deg
  fp_match               <= 1.0                         8.211    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        8.21 | 6.9
    VC 0.55       7.38 | 6.28
    VC 0.6        5.84 | 4.98
    VC 0.65       4.44 | 3.75
    VC 0.7        3.41 | 2.84
    VC 0.75       2.68 | 2.2
    VC 0.8        2.16 | 1.76
FAIL: some runs or rows outside the limits
```
### Loop figures (step 3)

Operating point (`run_op.py chosen_s3_w315.spice chosen_s3_w315_params.spice`, `results/op_chosen_s3_w315.txt`, VC 0.7 V; Ij(BP) = I follower - I sink - I pull-down, the current the
bias drives into the well BP, i.e. the junction current of M2, XMR2 and XMN's well):

| corner | T [C] | VDD [V] | Idd [uA] | Ibuf [uA] | V(BP) | V(X) | V(GF) | I follower [uA] | I sink [uA] | I pull-down [uA] | Ij(BP) [nA] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.9 | 60.4 | 55.1 | 0.532 | 0.388 | 0.695 | 2.08 | 2.08 | 0.00 | 2.48 |
| tt | 27 | 0.9 | 116.6 | 108.6 | 0.352 | 0.414 | 0.435 | 3.12 | 2.99 | 0.12 | 4.83 |
| tt | 85 | 0.9 | 188.3 | 172.9 | 0.200 | 0.431 | 0.265 | 8.48 | 4.70 | 3.77 | 8.25 |
| ss | -40 | 0.9 | 39.1 | 34.7 | 0.588 | 0.378 | 0.788 | 1.83 | 1.81 | 0.00 | 21.5 |
| ss | 27 | 0.9 | 89.6 | 82.8 | 0.461 | 0.400 | 0.589 | 2.60 | 2.47 | 0.00 | 123 |
| ss | 85 | 0.9 | 146.9 | 136.7 | 0.327 | 0.417 | 0.406 | 4.34 | 3.83 | 0.31 | 202 |
| ff | -40 | 0.9 | 80.7 | 74.7 | 0.434 | 0.403 | 0.550 | 2.28 | 2.27 | 0.01 | 0.0581 |
| ff | 27 | 0.9 | 152.0 | 140.2 | 0.227 | 0.428 | 0.288 | 5.97 | 3.69 | 2.28 | 0.113 |
| ff | 85 | 0.9 | 247.6 | 219.8 | 0.065 | 0.444 | 0.138 | 19.31 | 4.04 | 15.26 | 0.187 |
| sf | 27 | 0.9 | 150.2 | 140.8 | 0.113 | 0.440 | 0.097 | 4.24 | 4.16 | 0.08 | 0.00349 |
| sf | 85 | 0.9 | 300.2 | 284.7 | 0.088 | 0.442 | 0.053 | 7.46 | 6.26 | 1.21 | 0.409 |
| fs | 27 | 0.9 | 81.5 | 74.0 | 0.508 | 0.393 | 0.690 | 3.29 | 2.39 | 0.40 | 506 |
| fs | 85 | 0.9 | 136.3 | 120.2 | 0.368 | 0.412 | 0.551 | 10.30 | 3.10 | 6.62 | 570 |
| tt | 27 | 0.855 | 100.9 | 92.8 | 0.477 | 0.376 | 0.597 | 3.57 | 3.36 | 0.01 | 196 |
| tt | 27 | 0.945 | 131.6 | 123.0 | 0.198 | 0.454 | 0.249 | 3.40 | 2.48 | 0.92 | 0.0487 |
| ss | 85 | 0.855 | 126.6 | 113.8 | 0.439 | 0.382 | 0.584 | 7.51 | 4.16 | 0.04 | 3.31e+03 |
| ff | -40 | 0.945 | 92.5 | 86.5 | 0.295 | 0.442 | 0.374 | 2.00 | 1.91 | 0.09 | 0.00382 |
- **Current.** 39 uA (ss@-40C) to 248 uA (ff@85C) over the 19 conditions of the spec; the loop
  regulates everywhere except the cold ceiling (ss@-40C, GF 0.79 V) and the fast-n floor (sf 27 C,
  GF 0.10 V). sf@85C (not a condition of the spec) draws 300 uA: the pull-down stack does not engage
  there (GF 0.05 V, but slow PMOS), and the buffer at BP = 0.09 V is already above the target.
- **Junction current at BP:** 4.8 nA at tt 27 C and 8.2 nA at tt 85 C; the largest are ss@85C@0.855V
  3.3 uA (BP 0.44 V at 85 C), fs 27/85 C 0.51/0.57 uA, ss 85 C 0.20 uA; cold and fast corners below 25 nA.
  The forward-biased well stays below 0.59 V at every condition.
- **Start-up** (`bench_tran.spice` with step 3's files included, `results/tran_s3_w315.log`, tt 27 C; no start-up circuit, the native reference has no
  zero-current state): 1 us ramp: BP peaks at 0.410 V at 0.98 us and crosses its final 0.352 V at
  0.90 us, Idd peaks at 129 uA; 10 us ramp: BP peaks at 0.538 V at 8.7 us (it tracks the rising
  supply), first reaches 0.352 V at 6.0 us, Idd peaks at 127 uA; both sit at 0.3525 V / 116.6 uA at 39 us.
- **Supply step** +5 % (0.9 -> 0.945 V at 40 us): BP 0.352 -> 0.198 V, Idd 116.6 -> 131.8 uA (+13 %),
  back to 0.3525 V / 116.6 uA after the step down; no latch-up of the loop.

## Step 4 (final): a matched loop (`apf_chosen`)

**Idea.** fp_match is set by the section's own bias loop (step 3: 8.21 % against 1.26 % for the VCR alone,
`../match/apf_match`). The loop regulates the buffer current Ibuf to N x the target current; V(X) =
0.9 V - Vgs(M1, Ibuf) is the VCR's source, so a relative error e of Ibuf moves V(X) by about
n Ut e = 40 mV x e and fp by s x 40 mV x e (s = 17.5 /V at VC 0.50): 1 % of Ibuf is 0.7 % of fp at the band's
bottom. Every device whose mismatch moves the regulated current counts: the reference (XMNR/XMNK:
dI/I = dVth / (n Ut ln 8) = dVth / 70 mV; XRR), the target mirror (XMPR/XMPB/XMPO), the sense device XMN
against the replica XMR2 (both in BP, gate XR), and the replica stack XMR1/XMR2 against the buffer. Find
the large terms by enlarging one group at a time **at a held operating point** (same currents), and
enlarge those, keeping W/L and the short-channel character so that the currents and the full-set picture
stay where step 3 put them.

**Sensitivity** (`napto mc`, tt_mm, 30 runs, seed 1; fp_match worst (VC 0.50) and at VC 0.70; op from
`run_op.py`; the variance share is (8.21^2 - x^2) / (1 - 1/area ratio) in %^2, of step 3's 67.4 %^2):

| variant (on step 3) | Ibuf tt / Idd ff@85C / Ibuf ss@-40C [uA] | fp_match VC 0.50 / 0.70 [%] | share of the variance |
|---|---|---|---|
| step 3 | 108.6 / 247.6 / 34.7 | 8.21 / 3.41 | - |
| XMN 15/4 um (one device, x16; op **not** held) | 49.6 / 223 / 10.0 (BP 0.037 V at tt: loop at its floor) | 1.44 / 0.85 | (artefact) |
| XMN 4 x 4 array (4 in series, 14/1 um each, x16) | 107.5 / 255.4 / 33.4 | 6.19 / 2.52 | XMN ~31 %^2 (46 %) |
| + replica XMR1/XMR2 7.5/0.35 um (x2) | 106.6 / 258.1 / 33.0 | 4.95 / 2.00 | replica ~28 %^2 (41 %) |
| + PMOS mirror 4/4, 4/4, 3.8/4 um (x4) | 107.1 / 252.0 / 34.3 | 5.64 / 2.31 | mirror ~9 %^2 (13 %) |
| + reference natives x4 (XMNR 16, XMNK 128 um) | 119.3 / 295.4 / 32.0 (Iref +13 %) | 5.56 / 2.26 | natives ~10 %^2 |
| follower/sink x4 (XMF 20, XMS 16 um; on step 3) | - | 8.13 / 3.38 | ~0 (inside the loop) |
| replica as 2 x 2 / 4 x 4 series arrays (on the XMN array) | 108.1 / 255.7 / 33.7; 109.2 / 256.0 / 34.0 | 4.82 / 2.02; 5.79 / 2.38 | series replica no better than x2 |
| all four (XMN 4 x 4, replica x2, mirror x4, natives x4 as single wide devices, sink 16 um), apf_brl 18 um | 119.1 / 295.4 / 32.7 | 3.87 / 1.59 | - |

(The sum of the shares, ~78 %^2 with the VCR's 1.6 %^2, exceeds 67.4 %^2 by 17 %: each variant moves the
operating point a little.) The earlier "XMN and PMOS mirror at 16x: 1.38 %" trial of step 3's notes was
the same artefact as the second row: XMN 15/4 um conducts about twice the current of 3.75/1.0 um at the
same Vgs (less roll-off), so the loop ran to its floor (BP ~0.04 V, tt 57 uA) and no longer passed the
mismatch on. Holding the current needs the segment length kept: XMN as nsn x nsn segments (nsn in series,
each nsn x 3.75 um wide, L 1.0 um) keeps W/L and the per-segment threshold, and tracks step 3 within
1-8 % over tt, ff@85C, ss@-40C (XMN 4 x 4 at 15 um: 100.4 / 216.7 / 32.1 uA; at 14 um 107.5 / 226.9 / 33.4).

**Why not all four.** (a) The larger reference natives and PMOS mirror raise the reference's PTAT slope
(Iref ss@-40C 0.81 -> 0.68 uA at the same tt current after re-centring apf_brl 18 -> 20.5/21 um): the
cold buffer falls (tt@-40C 49 uA instead of 60) and the cold phase breaks (tt@-40C 35 deg, ss@-40C 20-53
deg; phase tt/ff 4.9-5.0 / 5.5 deg). (b) The XMN 4 x 4 array alone, current held (14.2 um), gives phase ff
5.23 deg and Idd ff@85C 252.7 uA: the array puts 53 um2 more channel on the well BP (bulk of XMN), most likely
loading BP as a capacitor does (`../shape/FINDINGS.md`; not separated here). (c) The replica x2 doubles the replica stack
current (2.3 -> 5.2 uA at ff@85C), 3 uA of the 2.4 uA margin. Kept: XMN 2 x 2 (area x4, 15.2 um2 on BP)
with the replica x2; the sense width sets the hot current (apf_bwn 7.3 / 7.6 / 7.8 um: Idd ff@85C 253.2 /
246.7 / 243.4 uA, phase ff 4.75 / 4.83 / 4.85 deg, tt@0.945V 0.97 / 0.74 / 0.98 deg, tt@85C phase
5.68 / 5.83 / 5.93 deg). apf_brl stays 18 um (the reference is unchanged).

**Sweep** (`fq.py`, full set; XMN nsn x nsn, replica W, sense W):

| variant | Idd ff@85C | all-pass everywhere | phase tt/ss/ff | phase tt@-40C / ss@-40C | fp_match |
|---|---|---|---|---|---|
| all four (natives x4 in 4 / 32 fingers, sink 4 um, XMN 15 um), apf_brl 21 | 248.2 | yes | 5.0 / 2.2 / 5.5 | 36.8 / 20.2 | (3.87 at brl 18) |
| all four w/o mirror, apf_brl 20.5 | 254.0 | yes | 4.9 / 2.1 / 5.5 | 35.4 / 53.1 | - |
| XMN 4 x 4 (15 um) + replica x2 | 246.5 | yes | 4.8 / 2.1 / 5.3 | 15.3 / 10.2 | (4.95 at 14 um) |
| XMN 4 x 4 (14.2 um) | 252.7 | yes | 4.5 / 1.5 / 5.2 | 5.7 / 11.3 | (6.19 at 14 um) |
| XMN 2 x 2 (7.3 um) + replica x2 | 253.2 | yes | 4.4 / 1.7 / 4.8 | 17.4 / 9.3 | - |
| **XMN 2 x 2 (7.6 um) + replica x2 (kept)** | **246.7** | **yes** | **4.6 / 2.2 / 4.8** | **13.7 / 9.2** | **6.46** |

**Added area:** XMN 3.75 -> 15.2 um2 of gate, replica 2.6 -> 5.3 um2: +14 um2 of gate; the area row
0.01428 -> 0.01438 mm2 (+0.0001 mm2, limit 0.02).

**tt / ss / ff:**

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.284     1.18      1.431     +0.569    pass    
fp_high        2 to 20 MHz           >= 20      MHz      23        22.39     23.84     +2.39     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.73 !  -16.67 !  -16.77 !  -6.77     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.123 !   0.06134   1.866 !   -1.37     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.589     2.176     4.834     +0.166    pass    
thd            <= 3 %                <= 3       %        1.818     2.253     1.486     +0.747    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  32.17     34.75     31.35     +5.25     pass    
idd            <= 250 uA             <= 250     uA       111.2     85.1      146.4     +104      pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01438   0.01438   0.01438   +0.00562  pass
```
**Full set:**

```
row            brief                 limit      unit     tt        ss        ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.284     1.18      1.431     1.774     1.005     1.71      1.008     1.286     1.334     0.9603    1.768     0.9367    1.577     0.9986    2.034 !   2.207 !    0.8753     2.566 !        0.7692          -0.566    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      23        22.39     23.84     24.64     21.76     27.03     19.98 !   25.16     21.34     30.6      19.4 !    31.05     18.74 !   31.03     20.14     25.8       20.37      20.9           27.29           -1.26     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.73 !  -16.67 !  -16.77 !  -16.77 !  -16.65 !  -16.72 !  -16.73 !  -16.73 !  -16.72 !  -16.61 !  -16.78 !  -16.46 !  -16.75 !  -16.68 !  -16.81 !  -16.7 !    -16.75 !   -16.72 !       -16.71 !        -6.81     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.123 !   0.06134   1.866 !   2.245 !   0.8105 !  0.8169 !  2.475 !   0.3496    1.931 !   0.8027 !  1.939 !   3.375 !   1.224 !   0.664 !   2.318 !   0.261      1.72 !     0.294          1.309 !         -2.87     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.589     2.176     4.834     6.334 !   3.217     4.133     9.742 !   2.139     6.993 !   13.65 !   5.833 !   9.185 !   4.555     2.345     6.935 !   1.619      6.341 !    0.7401         5.077 !         -8.65     FAIL    
thd            <= 3 %                <= 3       %        1.818     2.253     1.486     1.394     2.496     1.965     1.734     1.879     1.78      3.378 !   1.152     4.585 !   1.401     2.696     0.9476    2.132      1.598      1.656          2.355           -1.58     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  32.17     34.75     31.35     19.93     28.47     34.91     28.71     34.61     29.63     31.15     35.56     23.99     34.89     29.21     25.68     30.34      32.11      24.16          27.38           +4.44     pass    
idd            <= 250 uA             <= 250     uA       111.2     85.1      146.4     146.7     79.81     126.1     100.3     100.3     126.1     55.59     186.1     37.11     144.2     73.5      246.7     98.02      124.2      132.3          82.84           +3.3      pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438   0.01438    0.01438    0.01438        0.01438         +0.00562  pass
```
**Monte Carlo:**

```
napto mc apf @ tt_mm: 30 runs, seed 1, 6.9 s  (attempt: blocks/apf/attempts/chosen/apf_chosen.spice, blocks/apf/attempts/chosen/apf_chosen_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.73      0.03    -16.79    0.0%  dB
  gain_flatness          <= 0.5     1.102    0.0763     1.229    0.0%  dB
  phase_fp               <= 5.0     4.381     0.372     5.251   96.7%  deg
  fp_match               <= 1.0                         6.464    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        6.46 | 5.44
    VC 0.55       5.84 | 5.01
    VC 0.6         4.6 | 3.99
    VC 0.65       3.48 | 3.01
    VC 0.7        2.66 | 2.28
    VC 0.75       2.09 | 1.76
    VC 0.8         1.7 | 1.41
FAIL: some runs or rows outside the limits
```
Against step 3: 8.21 -> 6.46 % at VC 0.50, 3.41 -> 2.66 % at VC 0.70 (the VCR alone: 1.26 / 0.69 %); the
threshold estimate (5.44 % at 0.50) follows the Monte Carlo, i.e. the spread is still a threshold
(current) error. Remaining budget (shares above): replica (x2) ~14 %^2, XMN (x4) ~8 %^2, natives ~10 %^2,
mirror ~9 %^2, VCR 1.6 %^2.

### Loop figures (step 4)

Operating point (`run_op.py apf_chosen.spice apf_chosen_params.spice`, `results/op_chosen.txt`, VC 0.7 V):

| corner | T [C] | VDD [V] | Idd [uA] | Ibuf [uA] | V(BP) | V(X) | V(GF) | I follower [uA] | I sink [uA] | I pull-down [uA] | Ij(BP) [nA] |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.9 | 55.6 | 49.8 | 0.509 | 0.392 | 0.666 | 2.02 | 2.02 | 0.00 | 1.12 |
| tt | 27 | 0.9 | 111.2 | 101.9 | 0.329 | 0.417 | 0.406 | 3.08 | 2.91 | 0.16 | 2.62 |
| tt | 85 | 0.9 | 186.1 | 168.2 | 0.186 | 0.433 | 0.250 | 8.75 | 4.62 | 4.12 | 6.41 |
| ss | -40 | 0.9 | 37.1 | 32.4 | 0.574 | 0.381 | 0.769 | 1.79 | 1.78 | 0.00 | 13.6 |
| ss | 85 | 0.9 | 144.2 | 132.3 | 0.312 | 0.419 | 0.386 | 4.29 | 3.77 | 0.36 | 154 |
| ff | 27 | 0.9 | 146.4 | 132.6 | 0.203 | 0.431 | 0.263 | 6.29 | 3.57 | 2.71 | 0.063 |
| ff | 85 | 0.9 | 246.7 | 216.7 | 0.057 | 0.445 | 0.125 | 18.65 | 3.68 | 14.97 | 0.148 |
| fs | 85 | 0.9 | 136.6 | 118.8 | 0.363 | 0.413 | 0.546 | 10.46 | 3.09 | 6.81 | 557 |
| ss | 85 | 0.855 | 132.3 | 116.5 | 0.448 | 0.380 | 0.609 | 8.94 | 4.20 | 0.03 | 4.7e+03 |

The replica stack draws 2.4 uA at tt 27 C (step 3 1.1 uA) and 5.2 uA at ff@85C (2.3). BP is 8-33 mV lower
than in step 3 at the same condition, the buffer 1-10 % lower (tt 27 C 101.9 against 108.6 uA); the
largest well junction current is ss@85C@0.855V 4.7 uA (step 3 3.3 uA), BP <= 0.57 V everywhere.

**Start-up** (`bench_tran.spice`, `results/tran.log`, tt 27 C; settling from the waveform of V(BP)):
1 us ramp: BP peaks at 0.410 V at 0.98 us, crosses its final 0.3286 V at 0.88 us, stays within 1 % of it
from 1.5 us, Idd peaks at 129 uA; 10 us ramp: BP peaks at 0.537 V at 8.6 us (it tracks the rising
supply), first reaches 0.3286 V at 5.9 us, within 1 % from 10.4 us, Idd peaks at 123 uA. Both approach
the final value from above without undershoot (minimum after the ramp = final value; no ringing) and
sit at 0.3286 V / 111.2 uA at 39 us. **Supply step** +5 %: BP 0.329 -> 0.165 V, Idd 111.2 -> 124.3 uA
(+12 %), back to 0.3286 V / 111.2 uA after the step down.

**Commands** (repository root):

    taskset -c 2,3,4,5 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice --corners tt,ss,ff
    taskset -c 2,3,4,5 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice --full
    taskset -c 2,3,4,5 .venv/bin/napto mc --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice --jobs 4
    cd blocks/apf/attempts/chosen && python3 run_op.py apf_chosen.spice apf_chosen_params.spice
    cd blocks/apf/attempts/chosen && taskset -c 2,3,4,5 ngspice -b bench_tran.spice
    cd build/attempts_chosen && python3 sens.py; python3 sens2.py       (the sensitivity table)

## Parameters for an automatic search

All sizes are `.param apf_...` in the params file ("final" = step 4, `apf_chosen_params.spice`). Ranges
that keep the topology's operating regime (the sweeps above moved inside them). Two structural options
of `make_netlist.py` (`NETKW`) go with them: nsn, the sense array's order (XMN as nsn in series of
apf_bwn each; final 2, tried 1 - 4), and nfr (XMNR with apf_bnfr fingers; off in the final).

| parameter | what | final | range |
|---|---|---|---|
| apf_wb | buffer W, M1 = M2 [um] | 315 | 280 - 380 |
| apf_nfb | buffer fingers | 7 | 5 - 10 |
| apf_lb | buffer L (and replica) [um] | 0.35 | 0.35 - 0.5 |
| apf_cw | main MiM XC1 side [um] | 16.2 | 15.5 - 17.2 |
| apf_cl | lead MiM XC2 side [um] | 7.0 | 5.5 - 8.0 |
| apf_wr | VCR device W, 14 in series [um] | 16.5 | 14 - 18 |
| apf_lr | VCR device L [um] | 0.9 | 0.5 - 0.9 (nvt bins stop at 0.908) |
| apf_rpl | XRP unit length, poly across the VCR [um] | 80 | 60 - 140 |
| apf_ru | R1/R2 unit length [um] | 8.5 | 7 - 12 |
| apf_brl | reference resistor unit length (XRR_1..4) [um]; re-centres the reference after the natives or the PMOS mirror change | 18 | 12 - 26 |
| apf_bcg | loop-node MiM XCG side [um] | 15 | 10 - 20 |
| apf_bwf / apf_bnff | native follower W [um] / fingers | 5 / 1 | 3 - 12 / 1 - 2 |
| apf_bws / apf_bnfs | native sink W [um] / fingers | 4 / 1 | 3 - 8 / 1 - 2 |
| apf_bwd | pull-down XMD W [um] | 40 | 20 - 60 |
| apf_bwpi / apf_blpi | pull-down PMOS stack W / L [um] | 1 / 1 | 0.5 - 2 / 0.5 - 2 |
| apf_bwni / apf_blni | pull-down diode XMNI W / L (XMD's L) [um] | 1 / 0.5 | 0.5 - 2 / 0.35 - 1 |
| apf_bwr | replica W (buffer/replica = apf_wb/apf_bwr; replica current and its mismatch share scale with it) [um] | 7.5 | 3.75 - 7.5 (above, Idd ff@85C > 250 uA) |
| apf_bwn / apf_bln2 | sense segment W / L [um]; W ~ nsn x 3.8 um holds the current (sets Idd ff@85C: 7.3 / 7.6 / 7.8 um -> 253 / 247 / 243 uA at nsn 2) | 7.6 / 1.0 | nsn x (3.5 - 3.9) / 1.0 (a longer single L shifts the current x2) |
| apf_bwpo | target PMOS XMPO W (target ratio against XMPR's apf_bwpr = 2) [um] | 1.9 | 1.6 - 2.2 |
| apf_bwpr, apf_blp | reference PMOS W / L [um] (changes the reference current and its PTAT slope: move with apf_brl) | 2 / 2 | 2 - 4 / 2 - 4 |
| apf_bwnr, apf_bnfr, apf_bwnk, apf_bnfk, apf_bln | reference natives (apf_bnfr with nfr only) | 4, -, 32, 8, 0.9 | keep K = apf_bwnk/apf_bwnr = 8 and 4 um fingers; x4 raises Iref 13 % and its PTAT slope |

There is no MiM on BP: a capacitor there moves BP's pole into the band (`../shape/FINDINGS.md`);
XCG on the loop node GF is the bias MiM.

## What still fails, and why

- **gain_level** everywhere (-16.5 .. -16.8 dB): m = 6, by choice (`../level/FINDINGS.md`).
- **fp_match 6.46 %** (worst, VC 0.50; 1.7 % at VC 0.80; step 3 8.21 %). apf_match reached 1.26 % with a
  divider on BP; here each section has its own replica loop, and every device that sets the regulated
  buffer current moves V(X) (the VCR's source) by n Ut x (relative current error). Step 4's sensitivity
  table splits step 3's spread into the sense XMN (46 %), the replica (41 %), the reference natives and
  the PMOS mirror (~13 % each); after step 4 the remaining shares are replica ~14, natives ~10, mirror ~9,
  XMN ~8, VCR 1.6 %^2. step 3's "1.38 % with the mirror and XMN at 16x" was a loop at its floor, not a
  matched loop. Further area is limited by the well BP (a larger sense array loads it: phase at ff > 5 deg),
  the hot current (each x2 of the replica costs ~3 uA at ff@85C) and the reference's temperature slope
  (larger natives / mirror lower the cold current and break the cold phase). Beyond about 4-5 % the way
  is to share one bias loop between the matched sections (its mismatch then is common) or a bias whose
  output does not depend on the replica-to-buffer match.
- **Phase at fp** fails at 9 of 19: tt@-40C 13.7, hh 9.7, ss@-40C 9.2, lh 7.0, ff@85C 6.9, sf 6.3,
  tt@0.945V 6.3, tt@85C 5.8, ff@-40C@0.945V 5.1 deg (step 3: 7; tt@-40C 4.7 -> 13.7 deg with the cold buffer
  at 50 instead of 55 uA). The narrower buffer (W 315 um, forced by ff@85C's current) has a larger VCR gate and
  C against a smaller Cin; C and CL are a compromise between ss@-40C's all-pass (which needs C >= 16.2 um,
  CL ~7 um) and the phase at ff and at the resistor corners (hh/lh move R2 CL and m against the FETs).
- **Flatness** fails at 15 of 19 (tt 1.12, ff 1.87 dB; worst ss@-40C 3.38 dB): the same over-lead at
  tt/ff that keeps ss@-40C an all-pass; step 1 (W 375 um) had 0.39 / 1.13 / 0.99 dB at tt/ss/ff.
- **fp range**: fp_low at ff@85C 2.03, tt@0.855V 2.21, ss@85C@0.855V 2.57 MHz (the loop raises BP at
  low supply, V(X) falls and the VCR's overdrive at VC 0.45 V rises; XRP adds a fixed 0.7 MHz);
  fp_high at hh 19.98, tt@85C 19.4 and ss@85C 18.7 MHz (the VCR's strong-inversion conductance falls hot).
  The band shrinks from both ends when hot, as in apf_match.
- **THD** fails cold: tt@-40C 3.4 %, ss@-40C 4.6 % (buffer 32-50 uA at the cold ceiling of BP).
- The hot target follows the PTAT beta multiplier (x1.47 from 27 to 85 C at ff); a flat or falling
  reference would let W grow back towards 375 um (better flatness and phase) with the same Idd. A
  beta multiplier with the p-well resistor res_iso_pw (tc1 +3.5e-3 /K) was tried and found
  ill-conditioned (its current rose 1.65 -> 2.54 uA from 27 to 85 C and one sizing did not converge
  at -40 C); a Vth/R (CTAT) reference is the remaining candidate.
