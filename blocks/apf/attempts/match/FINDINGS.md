# APF section: matched sections (fp_match) on the best shape (`apf_best`)

Variants of `blocks/apf/attempts/shape/apf_best.spice` (M2 forward body biased at BP = 0.36 V,
M1 = M2 = 375/0.35 um, C 0.48 pF, m = 6, lead MiM XC2 across R2, VCR 1.6/0.9 um) that enlarge and
reshape the VCR for matching, with kit devices only (sky130_fd_pr). Every figure is an ngspice run
at 27 C, VDD 0.9 V: `napto check` at tt/ss/ff (19-point VC grid) and `napto mc` (30 local-mismatch
runs at tt_mm, seed 1, VC grid 0.45 ... 0.90 V step 0.05; fp_match = sqrt(2) std/mean of fp at
each grid VC whose nominal fp is in 2-20 MHz; limit <= 1 %).

## Summary

| design | VCR | fp_match worst (VC, fp) | <= 1 % from | flatness tt/ss/ff [dB] | phase tt/ss/ff [deg] | THD tt/ss [%] | area [mm2] |
|---|---|---|---|---|---|---|---|
| `apf_best` (reference) | 1 x 1.6/0.9 um (1.44 um2) | 17.1 % (0.50, 2.0 MHz) | nowhere (5.3 % at 0.70) | 0.47 / 0.73 / 0.85 | 2.1 / 2.1 / 2.5 | 0.92 / 1.37 | 0.0078 |
| `match_a1_area` | 8 x 12.8/0.9 (92 um2, W/L 1.78) | 2.45 % (0.50, 2.4 MHz) | VC >= 0.70 (16.7 MHz) | 0.49 / 0.96 / 0.94 | 2.3 / 2.6 / 2.7 | 1.12 / 1.71 | 0.0084 |
| `match_a2_wl` | 9 x 11.0/0.9 (89 um2, W/L 1.36) | 1.74 % (0.55, 3.9 MHz) | VC >= 0.70 (13.0 MHz) | 0.47 / 0.95 / 0.96 | 2.3 / 2.6 / 2.6 | 1.06 / 1.64 | 0.0084 |
| `match_a3_rp` | 9 x 10.3/0.9 (83 um2) + poly XRP across | 1.47 % (0.50, 2.4 MHz) | VC >= 0.65 (9.9 MHz) | 0.55 / 1.05 / 0.90 | 2.7 / 2.8 / 2.9 | 1.03 / 1.61 | 0.0123 |
| **`apf_match` (best)** | **14 x 16.5/0.9 (208 um2, W/L 1.31) + XRP** | **1.26 % (0.50, 2.3 MHz)** | **VC >= 0.60 (6.5 MHz)** | **0.38 / 1.14 / 1.14** | **2.1 / 3.2 / 2.3** | 1.52 / 2.18 | 0.0133 |

What it shows: on this shape fp_match falls from 17.1 % to **1.26 % worst over the band (tt_mm)**,
with 1 % held from fp = 6.5 MHz upward; the bottom of the band (2-5 MHz) stays at 1.0-1.3 %.
The price: worst flatness 0.85 -> 1.14 dB (ss and ff; tt improves to 0.38 dB), phase stays within
3.2 deg, THD 0.92 -> 1.52 % (tt), area 0.0078 -> 0.0133 mm2, and less band margin over
temperature (section 6). 1 % over the whole band is not reached (section 7).

## Files and commands

| attempt | netlist | parameters |
|---|---|---|
| 1 area at the same W/L | `match_a1_area.spice` | `match_a1_area_params.spice` |
| 2 lower W/L (inversion level) | `match_a2_wl.spice` | `match_a2_wl_params.spice` |
| 3 poly resistor across the VCR | `match_a3_rp.spice` | `match_a3_rp_params.spice` |
| best: area + W/L + poly + re-tuned C, CL | `apf_match.spice` | `apf_match_params.spice` |

Each NAME was measured with

    cd /work/main && taskset -c 4,5 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/match/NAME.spice --params blocks/apf/attempts/match/NAME_params.spice --corners tt,ss,ff
    cd /work/main && taskset -c 4,5 .venv/bin/napto mc --netlist blocks/apf/attempts/match/NAME.spice --params blocks/apf/attempts/match/NAME_params.spice --jobs 2

and the best also with `--full` in place of `--corners tt,ss,ff`. (`napto mc` ran here with relative
paths; it exits non-zero when a row fails, which every design here does through gain_level.)
The reference figures of `apf_best` come from the same `napto mc` command on
`blocks/apf/attempts/shape/apf_best*.spice`. Scratch sweeps (same characterisation as `napto check`,
called from Python over parameter files) and the operating-point / AC benches of the VCR are in
`build/attempts_match/` (not committed): `gen.py` (netlist generator), `s1*.py`-`s6.py` (sweeps and
their `.log`), `fpvc.py` (nominal fp per VC), `cgg.py` (VCR gate capacitance), `final.py` (writes
the files here).

Netlist conventions: `.subckt apf VDD VSS IN VC OUT`; XM1, XM2 (nfet_01v8_lvt, M2's bulk on BP) and
the BP divider XRB_1..5 as in `apf_best`; the VCR is XM3, XM3B, XM3C, ... (nfet_03v3_nvt, gate VC,
bulk VSS) in series from Y to X, each `apf_wr` x `apf_lr` with `apf_nfr` fingers; XC1 (C, side
`apf_cw`), XC2 (lead MiM X-OUT, side `apf_cl`); chains XR2_1..4 and XR1_1..24 of
res_high_po_1p41 of length `apf_ru` (m = 6), dummies XRD_1/2. Addition in attempt 3 and the best:
**XRP_1..8**, res_high_po_0p69 units of length `apf_rpl`, in series from Y to X (across the VCR).

## 0. Reference and hand analysis

`apf_best`'s Monte Carlo:

```
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        17.1 | 16.9
    VC 0.55       12.9 | 12.6
    VC 0.6        9.46 | 9.1
    VC 0.65       6.99 | 6.54
    VC 0.7        5.34 | 4.82
```

**Threshold term.** fp_match = sqrt(2) sigma_Vth s(VC), s = |d ln fp / dVC|. The kit's native
device scales its threshold mismatch as 1.37 (0.26 um/W + 0.974) / sqrt(W L) (`models_fet.spice`,
`delvto`): narrow fingers pay extra (x1.14 at W = 1.6 um against x0.99 at W >= 12 um). With
A_VT = 7.7 mV um (devices note, at W = 3.25 um) sigma_Vth(1.6 x 0.9) = 6.9 mV, so s = 17.1 % /
(1.414 x 6.9 mV) = **17.5 /V at VC 0.50 (fp 2.0 MHz)** and 5.5 /V at VC 0.70. The VCR sits
lower than in the block: V(X) = V(Y) = 0.413 V and vth(XM3) = 0.106 V (op, tt), so at the band's
bottom VC - V(X) - vth = -0.02 V (weak/moderate inversion) and at VC 0.9 the overdrive is 0.38 V.
1 % at the bottom with the VCR alone needs sigma_Vth <= 1 %/(1.414 x 17.5 /V) = 0.40 mV, i.e.
W L >= (1.37 x 0.974 x 7.7/1.05 mV um / 0.40 mV)^2 = **about 600 um2** (x420).

**Gate capacitance** (measured, `build/attempts_match/cgg.py`: the op's cgg summed over the VCR
devices, and an AC bench at 1 MHz of the VCR chain alone with Y = X = 0.413 V DC: AC on the gate
with Y, X grounded gives the total gate capacitance with overlaps; AC on Y with X and VC grounded
gives what Y sees):

| VCR | op cgg, VC 0.45 / 0.6 / 0.9 [fF] | AC gate C, VC 0.5 / 0.6 / 0.7 / 0.8 [fF] | seen at Y, VC 0.5 / 0.8 [fF] | per um2 |
|---|---|---|---|---|
| apf_best 1.6/0.9 (1.44 um2) | 2.2 / 2.9 / 3.4 | 3.4 / 3.9 / 4.1 / 4.3 | 1.7 / 2.5 | 2.4-3.0 fF/um2 |
| a1 8 x 12.8/0.9 (92 um2) | 141 / 189 / 221 | 219 / 248 / 265 / 275 | 102 / 125 | 2.4-3.0 fF/um2 |
| best 14 x 16.5/0.9 (208 um2) | 318 / 426 / 498 | 493 / 559 / 598 / 620 | 243 / 298 | 2.4-3.0 fF/um2 |

So 600 um2 would put about 1.7 pF on Y and X, three times C. Two things follow. (a) To first order
a uniform RC line (the series VCR) is C_g/2 to ground at each end with -C_g/6 across: the Y side
adds to Cin (x = C/(C + Cin) falls, C must grow to hold k m x = 2, fp falls, W must grow) and
the X side loads the buffer (its delay grows, more at ss: CL must follow). Relative to the
section's RC the first-order term is C_g/(3 (C + Cin)) at every fp, a constant that the
re-tuning of C and CL absorbs. (b) What is not absorbed: C_g changes by 1.4x over the band (weak
inversion at the bottom, op cgg 318 -> 498 fF in the best), so x moves with VC, and the X load
widens the ss/ff spread of the buffer delay that one CL has to cover. This is the flatness cost
measured below.

**Fixed conductance across the VCR.** With G = G_R + G_m(VC), only G_m carries the threshold:
fp_match(f) = sqrt(2) sigma_Vth s_m (1 - f_R/f), f_R = fp with the VCR off. Its room on this shape
is set by the band limits at tt/ss/ff: f_R + f_VCR,ff(0.45) <= 2 MHz and f_R + f_VCR,ss(0.90) >=
20 MHz. The VCR's law has f_VCR,ss(0.9)/f_VCR,ff(0.45) = 18.5 (attempt 2: 22.7/1.23 MHz), so the
VCR scale factor must be >= 0.84 and **f_R <= 0.97 MHz with no margin: at most 45 % of G at
2 MHz** (the earlier VCR study on the block had 66 %: there V(X) = 0.45 V puts VC 0.45 deep below
threshold; here the 37 mV lower X leaves the VCR conducting at VC 0.45, fp 0.9 MHz tt / 1.8 MHz ff).

## 1. Attempt 1: VCR area at the same W/L (`match_a1_area`)

**Idea.** 8 devices of 12.8/0.9 um in series (W/L 1.78 as `apf_best`, area x64 = 92 um2), C and CL
re-tuned for the gate capacitance.

**Hand analysis.** sigma_Vth = 1.33 x 7.3 mV um / sqrt(92 um2) = 1.0 mV: 17.1 % x (0.99/1.14) / 8
= 1.9 % at VC 0.50 expected; gate C 0.22-0.27 pF (AC), 0.10-0.12 pF of it at Y, against
C + Cin = 0.48 + ~0.8 pF: x drops ~8 %, so C +4-8 % (cell 15.38 -> 15.8-16 um).

**Sweep** (`s1.py`, `s1b.py`; flatness tt/ss/ff, phase tt/ss/ff):

| VCR, C cell, CL | flatness [dB] | phase [deg] |
|---|---|---|
| 4 x 6.4/0.9 (23 um2), 15.38, 5.5 (no re-tune) | 0.60 / 1.00 / 0.69 | 2.6 / 2.7 / 3.0 |
| 8 x 12.8/0.9, 15.38, 5.5 (no re-tune) | 1.07 / 1.74 / 1.00 | 4.4 / 4.6 / 4.7 |
| 8 x 12.8, 15.6, 6.0 | 0.74 / 1.20 / 0.76 | 3.3 / 3.5 / 3.7 |
| **8 x 12.8, 15.8, 6.0 (kept)** | **0.49 / 0.96 / 0.94** | 2.3 / 2.6 / 2.7 |
| 8 x 12.8, 16.0, 5.0 / 6.0 | 0.30 / 1.32 / 0.68; 0.45 / 0.80 / 1.12 | 2.5 / 1.9 / 1.8; 1.7 / 2.0 / 2.1 |
| 8 x 12.8, 16.2, 6.0 / 16.4, 6.0 | 0.67 / 0.60 / 1.27; 0.85 / 0.40 / 1.51 | 2.8 / 2.8 / 2.9; 3.3 / 3.6 / 4.1 |

The re-tune moves the ss-ff balance (larger C and CL help ss, hurt ff); the best worst-corner
flatness reachable is 0.94-0.96 dB against apf_best's 0.85 dB. The gate capacitance barely moved
the band (fp_high 32.0 -> 30.9 MHz tt): the larger C costs more than the VCR's Cg.

**Result.**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.9095    0.4861    1.607     +0.393   pass    
fp_high        2 to 20 MHz           >= 20      MHz      30.87     29.02     33.05     +9.02    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -6.82    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.4895    0.9615 !  0.9415 !  -0.461   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.341     2.562     2.669     +2.33    pass    
thd            <= 3 %                <= 3       %        1.124     1.708     0.7876    +1.29    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.26     17.49     17.05     +22.5    pass    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       +1.98    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.00843   0.00843   0.00843   +0.0116  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -        napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/match/match_a1_area.spice, blocks/apf/attempts/match/match_a1_area_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.76    0.0262    -16.82    0.0%  dB
  gain_flatness          <= 0.5    0.4952    0.0598    0.6192   53.3%  dB
  phase_fp               <= 5.0      2.34     0.227     2.836  100.0%  deg
  fp_match               <= 1.0                         2.446    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        2.45 | 2.3
    VC 0.55       1.87 | 1.72
    VC 0.6        1.41 | 1.24
    VC 0.65       1.08 | 0.893
    VC 0.7       0.872 | 0.657
FAIL: some runs or rows outside the limits
```


Area helps as 1/sqrt(area) at the bottom (17.1 -> 2.45 %, x7 for x64 in area; the threshold
estimate 2.30 % sits a little above the hand figure, and the Monte Carlo 0.5-0.6 % above it at the
top, the non-threshold term of section 7). **Not kept alone**: 2.45 % at the bottom; kept as the
step that sets the re-tune of C and CL (15.8 um, 6.0 um) and measures the gate capacitance.

## 2. Attempt 2: a lower W/L, the band at higher VC (`match_a2_wl`)

**Idea.** The band sits in VC 0.49-0.77 (tt) out of 0.45-0.9 with 29 MHz at ss for a 20 MHz
limit: lower W/L (at the same area: more devices, narrower) moves the band up, where the VCR is
in stronger inversion and s is smaller.

**Hand analysis.** fp_high(ss) >= 20 MHz allows W/L down to 1.78 x 20/29 = 1.23; chosen 1.36
(9 x 11.0/0.9 um, 89 um2) for ss margin. The bottom of the band moves from VC 0.49 to 0.505 (fp
per VC, tt: 1.83 MHz at 0.50, 3.85 at 0.55, 24.4 at 0.90), i.e. 15 mV: the ratio fp(0.9)/fp(0.45)
is 35 at both W/L (moderate inversion over the whole sweep), so W/L only slides the band along a
law it does not change. Expected gain at a given fp: the slope at VC + 15 mV, about 10-15 %.

**Sweep** (`s2.py`, C 15.8 um, CL 6.0 um): W/L 1.36 (9 x 11.0): fp 0.70..24.4 MHz tt, ss top 22.7;
W/L 1.11 (10 x 10.0): ss top 18.9 (fails); W/L 1.00 / 0.91: 17.1 / 15.6 MHz at ss (fail). Flatness
0.47-0.52 / 0.85-1.0 / 0.88-1.05 dB for all: W/L does not change the shape.

**Result.**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.6947    0.3702    1.23      +0.77    pass    
fp_high        2 to 20 MHz           >= 20      MHz      24.36     22.73     26.22     +2.73    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -6.82    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.4718    0.9507 !  0.9558 !  -0.456   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.348     2.563     2.649     +2.35    pass    
thd            <= 3 %                <= 3       %        1.055     1.635     0.7294    +1.37    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  16.88     17.11     16.68     +22.9    pass    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       +1.98    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.008409  0.008409  0.008409  +0.0116  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -        napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/match/match_a2_wl.spice, blocks/apf/attempts/match/match_a2_wl_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.76    0.0256    -16.82    0.0%  dB
  gain_flatness          <= 0.5    0.4153    0.0435    0.5342   93.3%  dB
  phase_fp               <= 5.0     2.368     0.193     2.868  100.0%  deg
  fp_match               <= 1.0                         1.739    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55       1.74 | 1.68
    VC 0.6        1.32 | 1.22
    VC 0.65       1.02 | 0.879
    VC 0.7       0.832 | 0.651
    VC 0.75      0.709 | 0.499
    VC 0.8       0.628 | 0.396
FAIL: some runs or rows outside the limits
```


At the same fp the spread falls by 15-17 % against attempt 1 (5 MHz: 1.87 % -> about 1.56 %;
12.7-13 MHz: 1.08 -> 0.83 %); the worst grid point reads 1.74 % because VC 0.50 (1.83 MHz) left the
band; extrapolated to 2 MHz (VC 0.505) it is about 2.2 %. Fine for ss (fp_high 22.7 MHz).
**Kept as a step** (the W/L of the best); alone it leaves the bottom at about 2 %.

## 3. Attempt 3: a poly resistor across the VCR (`match_a3_rp`)

**Idea.** A fixed res_high_po conductance G_R from Y to X takes part of G at the bottom of the
band out of the VCR's threshold; its share is limited to about 45 % at 2 MHz (section 0).

**Hand analysis.** G at 2 MHz = 1/94 kohm (tt); f_R = 0.7 MHz needs R_P = 94 x 2/0.7 = 270-300 kohm:
8 units of res_high_po_0p69, 80 um (470 ohm/um plus heads, about 38 kohm each). Share a = 0.35 at
2 MHz, 0.29 at 2.4 MHz: fp_match x (1 - a) = 0.65-0.71 of the VCR-only figure, 2.2 % -> about 1.5 %.
The VCR is narrowed to W 10.3 um so that f_R + f_VCR,ff(0.45) stays under 2 MHz (1.86 MHz).
R_P's own mismatch: 3.7 %um / sqrt(0.69 x 80 um2) = 0.5 % per unit, 0.18 % for 8, x a x 1.41 =
0.09 %: negligible. Temperature: res_high_po body tc1 = +0.51e-3 /K (its conductance -3 % at 85 C),
res_xhigh_po -2.5e-3 /K (+16 % at 85 C, which would push fp_low up where it already fails hot):
res_high_po is the one that leans against the VCR's rising sub-threshold conductance when hot.

**Sweep** (`s3.py`, 9 x 11.0 um, R_P 8 units of 0p69): length 50 / 65 / 80 um: fp_low tt/ss/ff
1.85/1.57/2.35, 1.59/1.30/2.10, 1.42/1.13/1.94 MHz: only 80 um fits ff at W 11; W 10.3 for margin.

**Result.**

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.38      1.103     1.862     +0.138    pass    
fp_high        2 to 20 MHz           >= 20      MHz      23.57     22.05     25.33     +2.05     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -6.82     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.5527 !  1.046 !   0.8997 !  -0.546    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.657     2.813     2.921     +2.08     pass    
thd            <= 3 %                <= 3       %        1.029     1.606     0.709     +1.39     pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.64     17.84     17.47     +22.2     pass    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       +1.98     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01234   0.01234   0.01234   +0.00766  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/match/match_a3_rp.spice, blocks/apf/attempts/match/match_a3_rp_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.76    0.0256    -16.82    0.0%  dB
  gain_flatness          <= 0.5    0.5578    0.0503    0.6778   13.3%  dB
  phase_fp               <= 5.0     2.616     0.191     3.058  100.0%  deg
  fp_match               <= 1.0                          1.47    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        1.47 | 1.48
    VC 0.55       1.34 | 1.34
    VC 0.6         1.1 | 1.06
    VC 0.65      0.897 | 0.802
    VC 0.7       0.754 | 0.607
    VC 0.75      0.661 | 0.472
    VC 0.8       0.596 | 0.378
FAIL: some runs or rows outside the limits
```


The Monte Carlo now equals the threshold estimate at the bottom (1.47 | 1.48 %): the resistor did
what the formula says, 2.2 -> 1.47 % at the band's bottom, at no cost in flatness beyond attempt 2
(worst 1.05 dB ss) and +0.0039 mm2 in the area estimate. **Kept as the step** that the best builds on.

## 4. Best: area on top of attempt 3, C and CL re-tuned (`apf_match`)

**Idea.** Attempt 3's W/L (1.31) and R_P with 2.5x its VCR area: 14 x 16.5/0.9 um (208 um2).

**Hand analysis.** 1.47 % x sqrt(83/208) = 0.93 % expected from the threshold term; gate C
0.49-0.62 pF (AC), 0.24-0.30 pF of it at Y (with R_P's 3.3 uS: at VC 0.50 Y sees 11.3 uS, the VCR
8.0 uS), comparable with C itself: C 0.48 -> 0.56 pF (cell 16.6 um), CL 6.0 -> 6.5 um (86 fF),
W 16.0 -> 16.5 um to hold fp_high at ss above 20 MHz after the larger C.

**Sweep** (`s4.py`, `s5.py`; 14 devices, R_P 8 x 80 um):

| W, C cell, CL | flatness [dB] | phase [deg] | fp_high ss [MHz] |
|---|---|---|---|
| 16.0, 15.8, 5.5 / 7.5 | 1.35 / 2.57 / 1.25; 1.21 / 1.50 / 1.09 | 5.9 / 6.5 / 6.0; 5.8 / 6.2 / 6.0 | 22.3 / 22.1 |
| 16.0, 16.2, 6.5 / 7.5 | 0.78 / 1.48 / 0.82; 0.71 / 0.99 / 1.39 | 3.8 / 5.2 / 4.1; 3.8 / 4.2 / 4.0 | 21.2 / 21.1 |
| 16.0, 16.6, 5.5 / 6.5 / 7.5 | 0.36 / 1.69 / 0.69; 0.40 / 1.08 / 1.19; 0.99 / 0.51 / 1.73 | 9.1 / 2.7 / 2.1; 2.0 / 3.0 / 2.2; 1.9 / 2.4 / 2.2 | 20.3 |
| 16.0, 17.0, 5.5 / 6.5 / 7.5 | 0.25 / 1.30 / 1.04; 0.75 / 0.73 / 1.51; 1.32 / 0.11 / 2.12 | 3.7 / 1.8 / 2.6; 2.9 / 1.9 / 3.1; 3.1 / 1.6 / 3.5 | 19.4 (fails) |
| **16.5, 16.6, 6.5 (kept)** | **0.38 / 1.14 / 1.14** | 2.1 / 3.2 / 2.3 | 20.8 |
| 16.5, 16.6, 7.0 / 16.5, 16.8, 6.5 | 0.65 / 0.81 / 1.41; 0.54 / 0.95 / 1.37 | 2.1 / 2.6 / 2.4; 1.9 / 2.3 / 2.4 | 20.8 / 20.4 |

Kept the point with the smallest worst flatness that holds ss's fp_high; CL 7.0 trades ss for ff.
(A single phase reading of 9-16 deg at tt in the sweep is the rational fit's lowest pole jumping,
as in the shape study; the kept point reads 2.1 deg.)

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.273     1.017     1.716     +0.284    pass    
fp_high        2 to 20 MHz           >= 20      MHz      22.18     20.83     23.77     +0.831    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -6.82     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3809    1.144 !   1.139 !   -0.644    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.103     3.174     2.345     +1.83     pass    
thd            <= 3 %                <= 3       %        1.524     2.177     1.151     +0.823    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.45     17.63     17.31     +22.4     pass    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       +1.98     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01328   0.01328   0.01328   +0.00672  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/match/apf_match.spice, blocks/apf/attempts/match/apf_match_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.77    0.0258    -16.83    0.0%  dB
  gain_flatness          <= 0.5    0.3949    0.0291    0.4707  100.0%  dB
  phase_fp               <= 5.0     2.032     0.215     2.371  100.0%  deg
  fp_match               <= 1.0                         1.256    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        1.26 | 1.04
    VC 0.55       1.14 | 0.941
    VC 0.6       0.955 | 0.745
    VC 0.65      0.797 | 0.561
    VC 0.7       0.689 | 0.425
    VC 0.75      0.617 | 0.331
    VC 0.8       0.567 | 0.265
    VC 0.85      0.532 | 0.218
FAIL: some runs or rows outside the limits
```


Nominal fp per VC (tt): 1.27 (0.45), 2.27 (0.50), 4.03 (0.55), 6.46 (0.60), 9.23 (0.65), 12.1 (0.70),
14.8 (0.75), 17.4 (0.80), 19.9 (0.85), 22.2 MHz (0.90). **fp_match 1.26 % worst (2.3 MHz),
<= 1 % from 6.5 MHz up**, 0.53 % at 19.9 MHz. The threshold estimate (1.04 % at the bottom)
landed on the hand figure (0.93-1.04 %); the Monte Carlo sits above it by sqrt(1.26^2 - 1.04^2) =
0.71 % at the bottom and 0.49 % at the top (section 7).

## 5. The VCR's gate capacitance and flatness

| VCR area | gate C (AC, VC 0.5-0.8) | C cell / CL | worst flatness tt/ss/ff [dB] |
|---|---|---|---|
| 1.44 um2 (apf_best) | 3.4-4.3 fF | 15.38 / 5.5 | 0.47 / 0.73 / 0.85 |
| 92 um2, not re-tuned | 219-275 fF | 15.38 / 5.5 | 1.07 / 1.74 / 1.00 |
| 92 um2, re-tuned (a1) | 219-275 fF | 15.8 / 6.0 | 0.49 / 0.96 / 0.94 |
| 208 um2 + R_P, re-tuned (best) | 493-620 fF | 16.6 / 6.5 | 0.38 / 1.14 / 1.14 |

Untuned, 92 um2 of VCR (0.25 pF) cost 0.6-1.0 dB at tt/ss; after the re-tune of C and CL about
0.1-0.2 dB remains at ss/ff, and 0.3 dB at 208 um2 (0.55 pF, as large as C): tt gets better (0.38 dB)
while ss and ff move apart: the X-side capacitance lengthens the buffer delay by a factor that
differs between ss and ff, and one CL covers a narrower spread. Phase at fp stays 2-3.2 deg.

## 6. The full corner set of the best (`--full`)

```
row            brief                 limit      unit     tt        ss        ff        sf        fs       ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C  ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  -------  --------  --------  --------  --------  --------  --------  -------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
fp_low         2 to 20 MHz           <= 2       MHz      1.273     1.017     1.716     2.488 !   0.8429   1.596     1.054     1.36      1.235     0.8157    2.097 !   FAILED*  1.583     0.9021    2.811 !   1.7        1.001      2.071 !        0.7678          -0.811    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      22.18     20.83     23.77     25.08     19.68 !  25.82     19.43 !   24.67     20.21     28.91     19.43 !   FAILED*  18.12 !   29.46     20.84     23.82      20.81      19.26 !        27.16           -1.88     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3809    1.144 !   1.139 !   1.481 !   2.448 !  1.808 !   1.875 !   1.581 !   1.189 !   3.668 !   1.033 !   FAILED*  0.371     0.5266 !  1.479 !   0.8977 !   0.9873 !   0.4817         0.8299 !        -3.17     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.103     3.174     2.345     1.907     3.891    7.612 !   6.483 !   6.846 !   4.176     4.934     1.794     FAILED*  1.593     8.458 !   2.297     4.65       2.019      1.967          2.27            -3.46     FAIL    
thd            <= 3 %                <= 3       %        1.524     2.177     1.151     1.02      2.631    1.729     1.383     1.53      1.556     4.22 !    0.9147    8.316 !  1.171     2.521     0.7464    2.123      1.187      1.534          1.759           -5.32     FAIL    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       314.6 !   72.26    151.3     146.6     146.6     151.3     49.45     297.8 !   32.39    189.6     84.25     464.2 !   90.16      246.4      122.9          153             -214      FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.01328   0.01328   0.01328   0.01328   0.01328  0.01328   0.01328   0.01328   0.01328   0.01328   0.01328   0.01328  0.01328   0.01328   0.01328   0.01328    0.01328    0.01328        0.01328         +0.00672  pass    
```


| row | apf_match fails at | apf_best failed at | cause |
|---|---|---|---|
| fp_low | sf 2.49, tt@85C 2.10, ff@85C 2.81, ss@85C@0.855V 2.07 MHz | sf 3.28, tt@85C 2.26, ff@85C 3.67 MHz | the VCR's weak-inversion bottom rises when hot or n-fast; lower W/L makes it smaller than apf_best's, R_P's fixed 0.7 MHz adds to it |
| fp_high | fs 19.7, hh 19.4, tt@85C 19.4, ss@85C 18.1, ss@85C@0.855V 19.3 MHz | none (min 25.4) | the top margin (29 MHz at ss) was spent on the lower W/L and the larger C; the VCR's strong-inversion conductance falls when hot (mobility), and hh raises R_P and the R chains |
| ss@-40C | no figure (the gain moves 7.2 dB below 3 fp) | no figure | cold, starved buffer (shape study) |
| flatness, phase, THD, Idd | flatness worst fs 2.45, tt@-40C 3.67 dB; phase ll 7.6, hh 6.5, hl 6.8, ff@-40C 8.5 deg; THD tt@-40C 4.2, ss@-40C 8.3 %; Idd as apf_best | same pattern | as in the shape study (buffer and passive corners) |

At 85 C the band shrinks from both ends at once (sub-threshold bottom up, strong-inversion top
down): matching by a large, lower-W/L VCR leaves no margin for temperature. tt@-40C now has
figures (it had none in apf_best).

## 7. The lowest fp_match on this shape and what it costs

- **Reached: 1.26 % worst over the band** (apf_match, tt_mm), <= 1 % for fp >= 6.5 MHz, at 208 um2
  of VCR (0.5-0.6 pF of gate) plus a 0.3 Mohm poly resistor across it. Cost against apf_best:
  flatness worst 0.85 -> 1.14 dB (ss, ff), THD 0.92 -> 1.52 % tt, area 0.0078 -> 0.0133 mm2,
  and the full set loses fp_high at five conditions (85 C, fs, hh).
- **What is left above the threshold term is the R1/R2 chains' mismatch.** The Monte Carlo
  exceeds the threshold estimate by 0.49 % at the top and 0.71 % at the bottom. A diagnostic run of
  the best with R chain units twice as long (apf_ru 17 um: twice the resistor area, R doubled, not
  re-tuned) cut that excess at VC 0.85 from 0.49 to 0.27 % (Monte Carlo | estimate: 0.333 | 0.191 %;
  VC 0.55: 1.05 | 0.92 %): the spread of m = R1/R2 (4 units of R2 at about 1 % each, 0.55 % on m)
  moves the all-pass zero and with it the -90 deg frequency. That term does not fall with VCR area.
  The longer units, however, add the chains' own capacitance (fp_high ss 18.5-19.6 MHz) and
  flatness 1.4-2.2 dB at tt/ff before a re-tune.
- **1 % over the whole band** would need the threshold term at the bottom near 0.7 % (with the
  chains as they are): (1.04/0.7)^2 = 2.2x the VCR area, about 460 um2 and 1.1-1.4 pF of gate
  (twice C), plus longer R chain units; from the trend of section 5 (about +0.15 dB of worst
  flatness per 100 um2 after re-tuning) that is 1.5 dB or more, and fp_high at ss would need
  W/L back up. The poly resistor's share cannot grow past about 45 % here because V(X) = 0.413 V
  leaves the VCR conducting at VC 0.45 (the band limits at ff and ss, section 0).
