# APF section: a current-holding well bias on the apf_best shape

Starting point: `../shape/apf_best.spice` (M2 in an isolated p-well, BP = 0.36 V from a
54 kohm res_high_po divider, W = 375/0.35 um, C 15.38 um, m = 6, lead MiM 5.5 um, VCR 1.6/0.9 um).
Its full set fails the current at sf / tt@85C / ff@85C (315 / 298 / 464 uA) and is no all-pass at
some VCs at tt@-40C and ss@-40C. Here the divider is replaced by a replica loop that sets BP; two
ways of driving BP are recorded. Kit devices only (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt,
res_high_po_0p35, cap_mim_m3_1); ports, XM1/XM2/XM3, XC1, XC2, XR1_n/XR2_n as in apf_best.

| attempt | netlist | parameters | BP driven by | kept |
|---|---|---|---|---|
| 2 | `apf_l2_beta.spice` | `apf_l2_beta_params.spice` | native source follower, gate set by the loop | **best** |
| 3 | `apf_l3_rw.spice` | `apf_l3_rw_params.spice` | PMOS current into a 15 kohm resistor BP-VSS | no |

Netlists are written by `make_netlist.py` from `../shape/apf_best.spice`. Benches:
`bench_stack.spice` (buffer stack against a fixed BP), `bench_op.spice` + `run_op.py` (operating point
at 5 process corners x -40/27/85 C x 0.855/0.9/0.945 V), `bench_tran.spice` (start-up, supply step).
Raw outputs in `results/`.

Commands (repository root):

    taskset -c 2,3 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/loop/NAME.spice --params blocks/apf/attempts/loop/NAME_params.spice --corners tt,ss,ff
    taskset -c 2,3 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/loop/NAME.spice --params blocks/apf/attempts/loop/NAME_params.spice --full
    taskset -c 2,3 .venv/bin/napto mc --netlist blocks/apf/attempts/loop/NAME.spice --params blocks/apf/attempts/loop/NAME_params.spice --jobs 2
    cd blocks/apf/attempts/loop && python3 run_op.py NAME.spice NAME_params.spice ../../../../build/attempts_loop/op_NAME
    cd blocks/apf/attempts/loop && taskset -c 2,3 ngspice -b bench_tran.spice      # tramp=10u: edit .param

## 0. What the well can do (hand analysis, `bench_stack.spice`, W = 375/0.35 um, M1 bulk on X)

Stack current [uA] against a fixed BP:

| corner, T | BP 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 V |
|---|---|---|---|---|---|---|---|
| ss -40 C | 4.1 | 5.7 | 8.2 | 12.0 | 18.0 | 27.8 | 44.6 |
| tt -40 C | 9.5 | 13.1 | 18.3 | 26.2 | 38.4 | 57.7 | 89.4 |
| tt 27 C | 54.4 | 68.5 | 87.3 | 112.8 | 147.7 | 196.1 | 261.6 |
| tt 85 C | 141.3 | 170.0 | 206.2 | 252.1 | 310.5 | 383.7 | 468.4 |
| ff 85 C | 233.7 | 278.7 | 334.6 | 404.4 | 491.3 | 597.5 | 715.8 |
| sf 27 C | 131.8 | 163.3 | 204.2 | 258.1 | 329.5 | 424.1 | 544.5 |

Well junction current at BP = 0.5 / 0.6 V: 0.8 / 38 nA at -40 C, 0.44 / 8.7 uA at 27 C, 17 / 182 uA at 85 C.

- Forward bias only raises the current: ff@85C at BP = 0 draws 234 uA at W = 375 um. Idd <= 250 uA
  there needs BP driven to about 0 V and a bias overhead under ~15 uA (or a narrower buffer).
- Cold end (apf_best with its divider re-tapped, `napto check --corners ss@-40C,tt@-40C`): BP = 0.5 V
  (buffer ~30 uA at ss@-40C): 6 VCs no all-pass; BP = 0.6 V (~46 uA): 2 VCs (0.875, 0.9); BP = 0.7 V
  (~62 uA): all-pass at every VC. The top of the band (fp 42-45 MHz at -40 C: the VCR is stronger
  cold and V(X) falls as BP rises) sets the need. So ss@-40C needs BP ~0.65-0.7 V.
- Range of BP the drive must cover: 0 (ff, 85 C) to ~0.65 V (ss, -40 C), at an impedance of
  <= ~13 kohm over 1-100 MHz (shape FINDINGS: 37 kohm puts BP's pole in the band).
- Follower: nfet_03v3_nvt (native, bulk on VSS) at 5 uA, 20/0.9 um: Vgs = 0.02-0.20 V over
  tt/ss/ff x -40..85 C including the body effect at Vs = 0.65 V (`build/attempts_loop/nvt_*.spice`), so a
  gate up to ~0.84 V gives BP up to ~0.65 V at ss@-40C. An lvt follower needs Vgs 0.45-0.55 V (BP max
  ~0.35 V): not usable at 0.9 V. Output impedance 1/(gm+gmb) = Ut/I = 5 kohm at 5 uA (weak inversion).
- Reference: a weak-inversion beta multiplier (natives XMNR, XMNK = 8 x XMNR, R = 4 units of
  res_high_po_0p35), I = n Ut ln 8 / R: supply-independent; it needs no start-up circuit because a
  native conducts at Vgs = 0 (no zero-current state; verified by the 1 us / 10 us ramps below).
  It is PTAT/R: measured 0.92 / 1.30 / 1.73 uA at -40 / 27 / 85 C (tt), 1.26 / 1.33 uA at 0.855 / 0.945 V
  (+-2.6 % for +-5 % supply, against +19 % for the (VDD - Vsg)/R reference of `../bias/`).

## Attempt 2 (kept, `apf_l2_beta`): replica loop -> native follower on BP

**Circuit.** Replica XMR1/XMR2 at 1/100 (3.75/0.35 um, XMR2 in well BP, gate = drain). XMN (3.75/1.0 um,
gate XR, bulk BP) copies the replica current and sinks it from the loop node GF; XMPO (pfet, mirror of
the reference, ratio 0.95) sources into GF; MiM XCG 15 x 15 um (0.46 pF) on GF; native follower XMF
(40/0.9 um, nf 4) from VDD, gate GF, source BP; native sink XMS (8/0.9 um, nf 2) mirrors the reference
from BP to VSS. Bias current 10-25 uA (follower 6-25 uA, replica + copy + reference 3-5 uA).

**Hand analysis.** Loop: DC gain = (d ln I_rep/dBP) x I_rep x R_GF = 2.8 /V x 1.3 uA x ~4 Mohm ~ 15;
unity gain ~ 3.6 uS / (2 pi 0.46 pF) ~ 1.2 MHz; second pole at BP: 1/(2 pi x 5 kohm x ~1 pF) ~ 30 MHz:
one-pole loop. BP impedance 1/(gm+gmb) of the follower: 3-5 kohm at 27 C (8-20 uA), independent of
frequency (GF is held by XCG above the loop's bandwidth) - the divider's 13 kohm it replaces.
Tracking: Ibuf/Irep = 110-124 over the corners (replica's narrow-width offset). With XMN at L = 0.35 um
its DIBL (GF swings 0.06-0.86 V) turned the supply sweep at tt into 121 -> 167 uA; XMN at L = 1.0 um:
116 -> 151 uA (sweep in `build/attempts_loop/op_L0.35`, `op_L1.0`).

**Operating point** (`results/op_l2_beta.md`, excerpt; Ij = the junction current the follower supplies):

| corner | T | VDD | Idd [uA] | Ibuf [uA] | V(BP) | Ij(BP) |
|---|---|---|---|---|---|---|
| ss | -40 | 0.9 | 53.1 | 46.5 | 0.611 | 62 nA |
| tt | -40 | 0.9 | 76.8 | 69.3 | 0.544 | 4.6 nA |
| tt | 27 | 0.9 | 143.7 | 132.6 | 0.361 | 7.4 nA |
| tt | 85 | 0.9 | 231.0 | 214.3 | 0.220 | 16 nA |
| ss | 27 | 0.9 | 111.6 | 102.1 | 0.472 | 200 nA |
| ss | 85 | 0.9 | 181.3 | 167.1 | 0.339 | 317 nA |
| ff | 85 | 0.9 | 328.4 | 307.6 | 0.155 | 3 nA |
| fs | 27 | 0.9 | 106.3 | 95.6 | 0.533 | 1.24 uA |

The junction current at BP stays under 0.32 uA at 27 and 85 C except fs (1.2 uA at 27 C, 0.5 V+).

**Start-up and supply step** (`bench_tran.spice`, tt, 27 C): with a 1 us ramp BP peaks at 0.444 V
(0.97 us) and is within 5 % of its final 0.361 V at 0.85 us; with a 10 us ramp BP peaks at 0.577 V
at 8.6 us and settles by 15 us. Idd 143.7 uA; +5 % supply step: BP 0.361 -> 0.210 V, Idd 161.4 uA
(+12 %), back to 143.7 uA after the step down; no latch-up of the loop, starts without a start-up circuit.

**tt / ss / ff** (`results/ci_l2.out`):

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.9413    0.6553    1.351     +0.649   pass    
fp_high        2 to 20 MHz           >= 20      MHz      32.17     30.34     34.35     +10.3    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.72 !  -16.8 !   -6.8     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.5266 !  1.173 !   0.8113 !  -0.673   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.039     4.263     1.901     +0.737   pass    
thd            <= 3 %                <= 3       %        0.9201    1.213     0.7177    +1.79    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.06     33.55     32.8      +5.94    pass    
idd            <= 250 uA             <= 250     uA       143.7     111.6     185.9     +64.1    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.009325  0.009325  0.009325  +0.0107  pass    
```

**Full set** (`results/full_l2.out`):

```
row            brief                 limit      unit     tt        ss        ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.9413    0.6553    1.351     2.079 !   0.3718    1.24      0.7466    0.9645    0.9542    0.3658    1.73      0.2091    1.259     0.5556    2.616 !   2.374 !    0.3088     2.59 !         0.1271          -0.616   FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      32.17     30.34     34.35     35.08     29.85     37.91     27.9      35.25     29.77     42.73     27.1      41.47     25.27     44.71     29.53     36.11      28.54      28.09          39.57           +5.27    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.72 !  -16.8 !   -16.8 !   -16.71 !  -16.76 !  -16.77 !  -16.77 !  -16.76 !  -16.69 !  -16.81 !  -16.58 !  -16.78 !  -16.74 !  -16.83 !  -16.75 !   -16.78 !   -16.76 !       -16.76 !        -6.83    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.5266 !  1.173 !   0.8113 !  1.123 !   1.934 !   2.311 !   1.648 !   1.725 !   1.092 !   1.747 !   0.9085 !  3.327 !   0.3303    0.9196 !  1.219 !   1.459 !    0.8396 !   1.176 !        0.4218          -2.83    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.039     4.263     1.901     3.242     6.983 !   8.463 !   6.298 !   6.408 !   3.845     7.985 !   3.076     11.48 !   1.894     3.782     3.166     5.423 !    3.081      4.214          1.467           -6.48    FAIL    
thd            <= 3 %                <= 3       %        0.9201    1.213     0.7177    0.6567    1.376     0.9488    0.912     0.8605    0.98      1.795     0.5936    2.589     0.7377    1.321     0.5046    1.164      0.7466     0.918          1.051           +0.411   pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  34.06     33.55     32.8      21.84     28.45     39.75     33.33     36.23     31.77     32.76     32.63     26.17     34.31     28.98     20.61     33.16      31.16      28.28          31.88           +0.252   pass    
idd            <= 250 uA             <= 250     uA       143.7     111.6     185.9     193.8     106.3     162.2     130.3     130.3     162.2     76.81     231       53.06     181.3     99.84     328.4 !   127.9      161.2      164.6          113.2           -78.4    FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325  0.009325   0.009325   0.009325       0.009325        +0.0107  pass    
```

**Monte Carlo** (`results/mc_l2.out`; apf_best for comparison in `results/mc_best.out`):

```
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.77    0.0358    -16.82    0.0%  dB
  gain_flatness          <= 0.5    0.5343     0.177    0.9822   43.3%  dB
  phase_fp               <= 5.0     2.088     0.732     4.025  100.0%  deg
  fp_match               <= 1.0                         21.04    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5          21 | 20.6
    VC 0.55       15.9 | 15.4
    VC 0.6        11.7 | 11.2
    VC 0.65       8.64 | 8.05
    VC 0.7        6.62 | 5.94
```
(apf_best: flatness mean 0.46 / worst 0.61 dB, phase worst 2.8 deg, fp_match 17.1 % at VC 0.5.)

**Reading.** Every one of the 19 conditions is an all-pass at every VC (apf_best: no all-pass at some
VCs at tt@-40C and ss@-40C): the loop raises BP to 0.54-0.61 V when cold (buffer 46-69 uA instead of
32-49). Idd stays <= 231 uA everywhere except ff@85C (328 uA): the PTAT reference asks for more
current hot and the native follower cannot pull BP below ~0.15 V there (its Vgs at 85 C is negative,
-0.08 V at the sink's current), so the loop sits at its floor. Phase at tt/ss/ff is as apf_best
(2.0 / 4.3 / 1.9 deg: BP stays low-impedance); flatness 0.53 / 1.17 / 0.81 dB (apf_best 0.47 / 0.73 /
0.85): ss now runs at 102 uA with BP 0.47 V, where the one CL was tuned for 75 uA at 0.36 V; C, CL, W,
VCR were not re-tuned. Noise rises from 17 to 34 nV/rtHz at tt (limit 40; worst 39.75 at ll): the
follower and loop noise at BP reaches the output through gmb2. fp_low fails at sf, ff@85C,
tt@0.855V, ss@85C@0.855V (2.08 / 2.62 / 2.37 / 2.59 MHz; apf_best: 3.28 / 3.67 / 1.58 / 1.99): where the
loop lowers BP (sf, ff@85C) V(X) rises and the VCR's overdrive at VC = 0.45 V falls (better than apf_best);
at low supply the loop raises BP, V(X) falls and fp_low rises (worse). The VCR width is not re-tuned.
fp_match 21 % against 17 % for apf_best (the replica/mirror offset moves BP and V(X) per section;
both are dominated by the VCR threshold).

**Kept** as the best recorded: it meets the brief's cold goal (all-pass at every VC of every
condition) and halves the hottest current overrun (328 against 464 uA), keeps phase, THD and noise
inside their limits at tt/ss/ff. Open: ff@85C current (see section "Next").

## Attempt 3 (not kept): replica loop -> PMOS current into a 15 kohm well resistor

**Idea.** BP = I x R with R = 3 x 4.6 um res_high_po_0p35 (~15.7 kohm) from BP to VSS and a PMOS
XMPW (20/0.35 um, gate GE) sourcing I: BP's impedance is R at every frequency, like the divider, and
R pulls BP to 0 V when the loop turns XMPW off (solves the follower's floor). The error node GE is
made of a PMOS-mirrored replica copy (XMN into diode XMPD, XMPC into GE, so XMN's drain sits near
XR and its drain-voltage error is fixed) against an lvt mirror of the reference (XMNB/XMS); 1.45 pF
MiM (27 um) on GE. Buffer W 360 um, replica 1/200.

**Hand analysis.** Resistor current = BP/R: 23 uA at 0.36 V, 45 uA at 0.7 V; 0 at hot-fast
corners, so ff@85C can fall to the bare stack (232 uA at W 360). Loop gain ~ 2.8 /V x 0.6 uA x
5 Mohm x gm_pw R (~5) ~ 40; unity gain ~1 MHz; BP pole 1/(2 pi 15.7 k x 1 pF) ~ 10 MHz.

**Measured.** Operating point in `results/op_l3_rw.md` (there the columns "Ifollower" / "Isink" are XMPW's current / the resistor's current, "V(GF)" is V(GE)). The first sizing (PMOS mirrors 2/2 um, native
reference mirror) latched with GE at 0.1 V: the 2/2 um PMOS needed Vsg 0.74 V and the native diode
(Vds = 37 mV) left weak-inversion saturation; wider PMOS (8/1 um) and an lvt reference copy fixed it.
With 8/1 um mirrors the loop regulates but the loop gain is finite (Ibuf/Irep x Iref moved 1.36x from
the intended target, tt 27 C 168 uA), and:

```
row            brief                 limit      unit     tt        ss        ff       margin   result  
-------------  --------------------  ---------  -------  --------  --------  -------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9      +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.277     1.064     1.547    +0.453   pass    
fp_high        2 to 20 MHz           >= 20      MHz      33.19     32.46     34.73    +12.5    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.79 !  -16.77 !  -16.8 !  -6.8     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.5997 !  1.948 !   1.221 !  -1.45    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.645     7.25 !    3.206    -2.25    FAIL    
thd            <= 3 %                <= 3       %        0.9122    1.219     0.7313   +1.78    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  59.05 !   24.53     47.41 !  -19.1    FAIL    
idd            <= 250 uA             <= 250     uA       200.4     199.8     210.4    +39.6    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.0115    0.0115    0.0115   +0.0085  pass    
```

Full set (`results/full_l3.out`):

```
row            brief                 limit      unit     tt        ss        ff       sf        fs        ll        hh       hl       lh        tt@-40C   tt@85C    ss@-40C  ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin   result  
-------------  --------------------  ---------  -------  --------  --------  -------  --------  --------  --------  -------  -------  --------  --------  --------  -------  --------  --------  --------  ---------  ---------  -------------  --------------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9      0.9       0.9       0.9       0.9      0.9      0.9       0.9       0.9       0.9      0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.277     1.064     1.547    2.32 !    0.6699    1.675     1.018    1.316    1.286     0.6216    2.012 !   FAILED*  1.701     0.7431    2.679 !   3.144 !    0.4217     3.267 !        0.1723          -1.27    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      33.19     32.46     34.73    35.43     32.71     39.2      28.77    36.24    30.84     44.45     27.66     FAILED*  26.44     45.34     29.64     37.76      29.41      29.35          40.24           +6.44    FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.79 !  -16.77 !  -16.8 !  -16.81 !  -16.77 !  -16.79 !  -16.8 !  -16.8 !  -16.79 !  -16.75 !  -16.81 !  FAILED*  -16.8 !   -16.77 !  -16.83 !  -16.78 !   -16.8 !    -16.78 !       -16.78 !        -6.83    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.5997 !  1.948 !   1.221 !  1.669 !   3.469 !   2.395 !   1.98 !   1.751 !  1.284 !   2.223 !   1.244 !   FAILED*  0.6068 !  0.787 !   1.77 !    1.881 !    1.138 !    1.672 !        0.9368 !        -2.97    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.645     7.25 !    3.206    4.341     12.48 !   9.127 !   7.684 !  6.926 !  3.835     8.789 !   4.511     FAILED*  2.355     3.762     5.581 !   7.203 !    4.081      6.177 !        1.102           -7.48    FAIL    
thd            <= 3 %                <= 3       %        0.9122    1.219     0.7313   0.6716    1.47      0.9535    0.8917   0.8523   0.9761    1.706     0.6145    FAILED*  0.755     1.257     0.5318    1.191      0.7346     0.9655         1.001           +1.29    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  59.05 !   24.53     47.41 !  39.76     16.71     58.49 !   48.14 !  64.61 !  51.76 !   55.49 !   53.61 !   FAILED*  30.52     54.3 !    33.58     26.12      51.25 !    18.33          48.13 !         -24.6    FAIL    
idd            <= 250 uA             <= 250     uA       200.4     199.8     210.4    210.3     255.4 !   230.1     179.3    179.3    230.1     145.5     262.4 !   159.3    254.1 !   146.6     318.1 !   198.8      206.6      312.4 !        150.9           -68.1    FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.0115    0.0115    0.0115   0.0115    0.0115    0.0115    0.0115   0.0115   0.0115    0.0115    0.0115    0.0115   0.0115    0.0115    0.0115    0.0115     0.0115     0.0115         0.0115          +0.0085  pass    
```

Monte Carlo (`results/mc_l3.out`):

```
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.79    0.0374    -16.86    0.0%  dB
  gain_flatness          <= 0.5    0.7291     0.331     1.984   10.0%  dB
  phase_fp               <= 5.0     2.906      1.55     7.601   90.0%  deg
  fp_match               <= 1.0                         28.79    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        28.8 | 27.2
    VC 0.55       21.4 | 20.1
    VC 0.6        15.7 | 14.4
    VC 0.65       11.8 | 10.4
    VC 0.7        9.19 | 7.74
```

**Not kept.** (1) Noise 59 nV/rtHz at tt (limit 40): the PMOS driver's channel noise,
sqrt(4kT gamma gm) ~ 2.6 pA/rtHz at 25-40 uA, flows into the 15.7 kohm resistor (~40 nV/rtHz at BP) and
reaches OUT through gmb2 - a resistive BP must be driven by a low-noise (degenerated) source, which
costs the headroom the cold corners need. (2) At ss@-40C the drive pushes BP to 0.77 V (21 uA of well
junction current) and the section is no all-pass at 6 VCs: BP needs a clamp near 0.65 V. (3) The
resistor current (20-45 uA) is in Idd at every corner: tt 200 uA, and the finite loop gain leaves
ff@85C at 318 uA anyway.

## What was learned

- A low-impedance BP driven by a follower keeps the phase of apf_best (2.0 / 4.3 / 1.9 deg) while a
  loop moves BP over 0.15-0.61 V: the coupling of BP was the only reason the shape needed the divider.
- Only a native (nfet_03v3_nvt) follower has the headroom for BP up to 0.6 V at 0.9 V; its negative
  Vgs when hot is also its weakness: BP cannot be pulled below ~0.15 V at 85 C.
- A supply-independent native beta multiplier works at 0.9 V without a start-up circuit (+-2.6 %
  for +-5 % supply); its PTAT law (x1.9 from -40 to 85 C) is the wrong one for this section: the
  hot corners want less current, the cold ones more.
- The sense copy of the replica must not see the loop node's swing (DIBL at L = 0.35 um made the
  target move 1.4x); L = 1 um halves it, a PMOS-diode load (attempt 3) removes it.

## Next

- ff@85C (328 uA): give the follower a pull-down that wins when GF is at its floor (e.g. the sink
  XMS sized 3-4x at hot via a PTAT sink current, or an lvt pull-down whose gate the loop drives in
  push-pull), and a flat or CTAT reference (beta multiplier current plus a Vgs/R current) so the hot
  target is <= ~220 uA; then W 360 um gives margin.
- A BP clamp near 0.62-0.65 V (a diode-connected native limiting GF) to cap the cold forward bias.
- Re-tune CL / C for the held current (ss now at 102 uA: flatness 1.17 dB), and the VCR width for
  fp_low at sf, ff@85C and the 0.855 V conditions.
