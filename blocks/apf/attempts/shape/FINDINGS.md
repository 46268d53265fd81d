# APF section: shape attempts with kit devices (forward body bias, lead capacitor, k > 1, buffer L)

Variants of the all-pass section (`blocks/apf/apf.spice`) built from sky130_fd_pr kit devices
only, each measured with `napto check` at tt, ss, ff (full VC grid 0.45..0.9 V, 27 C, 0.9 V).
The committed design (m = 24/4, M1 = M2 = 900/0.35 um, C = 1.19 pF) is the reference:

| figure (tt / ss / ff) | committed design | attempt 1 | **attempt 2 (apf_best)** | attempt 3 | attempt 4 |
|---|---|---|---|---|---|
| gain level [dB] | -16.8 / -16.7 / -16.8 | -16.8 / -16.7 / -16.8 | -16.8 / -16.7 / -16.8 | **-11.9 / -11.8 / -12.0** | -16.7 / -16.6 / -16.8 |
| flatness to 3 fp [dB] | 1.35 / 3.74 / 0.74 | 0.40 / 1.11 / 0.64 | **0.47 / 0.73 / 0.85** | 1.19 / 3.68 / 0.21 | 0.69 / 0.72 / 1.27 |
| phase error at fp [deg] | 8.5 / 8.3 / 7.3 | 4.7 / 5.9 / 1.9 | **2.1 / 2.1 / 2.5** | 4.4 / 11.0 / 1.3 | 6.8 / 6.3 / 1.3 |
| THD [%] | 1.0 / 2.0 / 0.6 | 1.0 / 1.5 / 0.8 | 0.9 / 1.4 / 0.7 | 3.2 / 5.2 / 2.1 | 1.0 / 1.6 / 0.7 |
| Idd [uA] | 131 / 69 / 240 | 143 / 89 / 236 | 149 / 90 / 248 | 128 / 81 / 209 | 126 / 82 / 198 |
| area estimate [mm2] | 0.0129 | 0.0074 | 0.0078 | 0.0087 | 0.0074 |

Attempt 2 is kept as `apf_best.spice` / `apf_best_params.spice`: the phase row passes at tt, ss
and ff (worst 2.5 deg against 5), flatness passes at tt and misses by 0.23 / 0.35 dB at ss / ff
(against 3.74 dB / 0.74 dB before), at half the area. The gain level is unchanged (m = 6): the
lever that moves it (attempt 3) breaks flatness, phase and THD at ss. The full corner set
(section 5) shows what is still open: the current and fp_low at fast/hot corners, and the
-40 C corners.

## Files and how each was measured

| attempt | netlist | parameters |
|---|---|---|
| 1 forward body bias of M2 | `apf_a1_fbb.spice` | `apf_a1_fbb_params.spice` |
| 2 attempt 1 + lead MiM across R2 (kept) | `apf_best.spice` | `apf_best_params.spice` |
| 3 k > 1 (M1 narrower), m = 3 | `apf_a3_k.spice` | `apf_a3_k_params.spice` |
| 4 buffer at L = 0.5 um | `apf_a4_l05.spice` | `apf_a4_l05_params.spice` |

Every table below is the output of

    cd /work/main && taskset -c 4,5 .venv/bin/napto check --block apf \
        --netlist blocks/apf/attempts/shape/NAME.spice \
        --params blocks/apf/attempts/shape/NAME_params.spice --corners tt,ss,ff

(`--full` in place of `--corners tt,ss,ff` for section 5). The rows fp_low .. area are the spec's
(`blocks/apf/spec.yaml`); `fp_match` (judged by `napto mc` only) is left out.

Netlist conventions (shared by all four): `.subckt apf VDD VSS IN VC OUT`; XM1, XM2
(nfet_01v8_lvt), XM3 (nfet_03v3_nvt, the VCR), XC1 (IN to Y), chains XR1_1..n1 and XR2_1..n2 of
res_high_po_1p41 units of one length `apf_ru`, dummies XRD_1/2 as in the block. Additions:

- **XM2's bulk is node BP** (M2 in its own isolated p-well in deep n-well, like M1's; the
  p-well/DNW junction is not in the schematic model, as for M1).
- **XRB_1..XRB_5**: the BP divider, five res_high_po_0p35 units of length `apf_rbl` from VDD to
  VSS, BP tapped after three (BP = 2/5 VDD = 0.36 V at 0.9 V). The 0.35 um wide unit carries
  about 1 kohm per um: 10.9 kohm per 10 um unit, 54 kohm and 16.5 uA in total, 120 um2 of
  resistor (the area estimate counts them; the current is in the idd row).
- **XC2** (attempts 2-4): cap_mim_m3_1 of side `apf_cl` from X to OUT, across R2.
- attempt 3 only: M1 sized by `apf_wb1`, `apf_lb1`, `apf_nfb1`.

Scratch sweeps were run with small Python loops over parameter files calling the same
characterisation as `napto check` (figures identical to the command's).

## 0. What limits the committed design, and the plan

From `docs/hand-analysis.md` sections 3-4: the buffer's fT = gm2/(2 pi Cin) = 265 MHz (tt),
152 MHz (ss) and RO = 344 / 628 ohm make a high-frequency gain error of about
4 RO/Rmos that grows with fp, and a buffer delay against 3 fp = 60 MHz. With both FETs at
Vgs = VDD/2 in weak inversion the current density is fixed by the process, so W scales gm and
Cin together and fT does not move. Forward body bias of M2 is the one lever that raises M2's
current density at a given gate voltage: its threshold falls by roughly 60-80 mV at
Vbs = +0.36 V, the trip point V(X) = V(Y) drops from 0.450 V to 0.413 V (measured, tt), M1's
Vgs rises by the same 37 mV, and both devices carry about exp(37 mV / (1.3 x 25.9 mV)) = 3x the
current per um. With the same current budget W falls to about a third, Cin with it, and fT
rises about 2x (weak inversion: gm/Cgg is proportional to the current density).

## 1. Attempt 1: M2 forward body biased from a divider (`apf_a1_fbb`)

**Idea.** M2's bulk on BP = 0.36 V from a res_high_po divider, W re-chosen for the current
budget, C re-chosen for the all-pass condition k m x = 2 with m kept at 6.

**Hand analysis.**
- Current: at W = 350 um the stack draws 143 - 20 (divider) = 123 uA at tt, 216 uA at ff
  (measured): about 0.35 uA/um against 0.143 uA/um without the body bias (2.5x).
- Cin: the committed design's Cin = 1.68 pF at W = 800 um is 2.1 fF/um including the Miller
  overlap; at W = 350 um, Cin = 0.74 pF. fT = gm2 / (2 pi Cin) with gm2 = k / RO = 0.918 / 318 ohm
  (op, tt) = 2.9 mS (scaled to W = 350: 2.7 mS): about 580 MHz at tt and 330 MHz at ss
  (2.2x the committed design).
- All-pass condition: k m x = 2 with k = 0.918 (op, tt; gds of both devices and the lower
  trip point), m = 6: x = 0.363, C = x Cin / (1 - x) = 0.42 pF; the sweep's optimum is
  0.5 pF (the BP node adds a high-frequency k lift, below).
- fp range: V(X) = V(Y) = 0.413 V raises the VCR's overdrive at every VC, and the smaller C
  raises fp: with the committed VCR (3.25/0.9 um) fp ran 1.9..58 MHz (tt) and ff's fp_low rose
  above 2 MHz; the VCR width was cut to 1.6 um (Rmos x 2), fp = 0.90..31 MHz (tt),
  1.76..35 MHz (ff). (The nvt model bins stop at L = 0.908 um, so L could not be raised.)
- **The BP node is not AC ground.** BP sees M2's gate-bulk capacitance from Y (weak
  inversion: Cgb is a large part of Cgg, a few hundred fF at W = 350 um) and the junctions
  to X and VSS, behind the divider's Thevenin resistance Rth = 6/25 of the chain (10.7 kohm for
  44 kohm in total). Above 1 / (2 pi Rth C_BP) (tens of MHz) BP follows Y by a capacitive ratio
  and gmb2 adds to gm2: k rises with frequency. That lift partly offsets the buffer's roll-off,
  but its pole must sit above the band's fp: the phase row reads the phase at the lowest pole
  of a rational fit, and a BP pole below fp becomes "the" pole.

**Sweeps** (tt / ss / ff; BP 0.36 V unless stated; VCR 1.9 um, then 1.6 um):

| variant | flatness [dB] | phase err [deg] | note |
|---|---|---|---|
| W 400, C 0.5, an ideal 0.36 V source on BP (diagnostic only, not a kit circuit) | 1.59 / 2.58 / 1.09 | 2.6 / 2.7 / 3.2 | phase fine, flatness worse than with the divider |
| W 400, C 0.5, divider unit 30 um (Rth 37 k) | 0.97 / 1.94 / 0.64 | 19 / 4.7 / 30 | BP pole in band: phase fit fails |
| same + 2.0 pF MiM bypass BP-VSS (1.0 pF and a pfet MOS cap: alike) | 1.43 / 2.40 / 0.93 | 30 / 20 / 55 | the bypass moves the BP pole lower: worse |
| same, divider unit 100 um (Rth 120 k) | 0.97 / 1.93 / 0.40 | 39 / 30 / 62 | worse |
| W 400, C 0.5, unit 5 um (Rth 7 k, 30 uA) | 1.12 / 2.13 / 0.93 | 2.9 / 2.8 / 3.4 | phase restored |
| W 300 / 350 / 400, C 0.45-0.55, unit 5/8/12 um | best per W: 0.78/0.70/0.93, 0.37/1.11/0.53, 0.13/1.22/0.41 | 6.0/6.2/4.7, 4.9/5.1/2.9, 2.8/5.0/4.2 | W 400: ff Idd 267 uA |
| BP 0.386 V (divider 4:3) instead of 0.36 V | within 0.1 dB of 3:2 | ff phase worse at unit 8 um (11 deg) | 3:2 kept |
| **W 350, C 0.50, unit 8 um, VCR 1.6 um (recorded)** | **0.40 / 1.11 / 0.64** | **4.7 / 5.9 / 1.9** | Idd 143 / 89 / 236 uA |

A pure MiM or MOS bypass on BP makes the phase worse (its pole moves down into the band);
the divider must be low-impedance (Rth ~10 kohm, 15-20 uA) or BP needs an active source
(the feedback loop designed separately).

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.9016    0.4267    1.76      +0.24    pass    
fp_high        2 to 20 MHz           >= 20      MHz      31.43     28.5      34.74     +8.5     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.76 !  -16.65 !  -16.82 !  -6.82    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3961    1.112 !   0.6366 !  -0.612   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.738     5.868 !   1.893     -0.868   FAIL    
thd            <= 3 %                <= 3       %        1.005     1.51      0.7505    +1.49    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.41     17.99     16.88     +22      pass    
idd            <= 250 uA             <= 250     uA       143.4     89.22     236.1     +13.9    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.007364  0.007364  0.007364  +0.0126  pass    
```

Kept as the base of attempt 2; not the best on its own: ss flatness 1.11 dB and ss phase 5.9 deg
fail, which is the buffer's remaining delay at ss.

## 2. Attempt 2: attempt 1 plus a lead MiM across R2 (`apf_best`, kept)

**Idea.** A capacitor CL across R2 (X to OUT) puts a zero at 1 / (2 pi R2 CL) in the X path that
cancels the buffer's residual delay tau (the k path behaves as k / (1 + s tau)): CL = tau / R2.

**Hand analysis.** R2 = 4 units of 8.5 um = 8.9 kohm. The buffer's delay after attempt 1 is
about 1 / (2 pi fT) = 0.27 ns (tt) to 0.5 ns (ss): CL = 31-54 fF, plus the part that
compensates the 4 RO / Rmos loss at the top of the band; the idealised study put it at ~90 fF.
A cap_mim_m3_1 of side 4-8.5 um is 32-147 fF (2.03 fF/um2); 5.5 um = 61 fF, a zero at
290 MHz (tt). The delay differs by 2x between ss and ff while CL is fixed, so CL is a corner
compromise: too large peaks tt/ff, too small leaves ss drooping.

**Sweep** (VCR 1.6 um, divider unit 8 um unless stated; flatness / phase tt/ss/ff):

| W, C, CL side | flatness [dB] | phase [deg] |
|---|---|---|
| 350, 0.47 pF, 4.0 um | 0.11 / 0.99 / 0.67 | 4.2 / 3.4 / 1.4 |
| 350, 0.47 pF, 5.5 um | 0.67 / 0.42 / 1.22 | 1.4 / 3.3 / 2.6 |
| 350, 0.47 pF, 7.0 / 8.5 um | 1.41 / 0.35 / 1.93; 2.25 / 1.24 / 2.73 | 3.6 / 2.8 / 3.1; 3.8 / 3.2 / 3.2 |
| 350, 0.50-0.56 pF, 4-8.5 um | best 0.63 / 0.56 / 1.13 | 6.1 / 5.8 / 2.4 (phase > 5 for C >= 0.53) |
| 360, 0.48 pF, 5.0 um | 0.40 / 0.67 / 0.94 | 4.0 / 3.0 / 1.2 |
| 375, 0.48 pF, 4.5 / 5.0 / 5.5 um | 0.53 / 1.18 / 0.51; 0.51 / 0.98 / 0.62; 0.48 / 0.76 / 0.83 | 2.4 / 2.1 / 2.5; 3.7 / 2.1 / 2.5; 2.1 / 2.1 / 2.5 |
| 390, 0.46-0.48 pF, 4.5-5.5 um | best 0.87 / 1.07 / 0.84 | 3.6 / 3.5 / 4.0 (ff Idd 261 uA) |
| 375, 0.48 pF, 5.5 um, m = 22/4, C 0.52 / 0.55 pF | 1.09 / 1.44 / 1.03; 0.54 / 1.01 / 0.77 | level -16.1 dB; phase 4.4-4.8 / 2.3-2.7 |
| **375, 0.48 pF, 5.5 um, divider unit 10 um (kept)** | **0.47 / 0.73 / 0.85** | **2.1 / 2.1 / 2.5** |

The divider unit went from 8 to 10 um (20 -> 16.5 uA) to bring ff's Idd under 250 uA
(252 -> 248 uA); flatness and phase moved by less than 0.03 dB / 0.05 deg.

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.938     0.4434    1.834     +0.166   pass    
fp_high        2 to 20 MHz           >= 20      MHz      32.01     29.06     35.28     +9.06    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -6.82    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.4654    0.7332 !  0.8464 !  -0.346   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.14      2.129     2.541     +2.46    pass    
thd            <= 3 %                <= 3       %        0.9173    1.372     0.6933    +1.63    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.39     17.95     16.87     +22.1    pass    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       +1.98    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.007763  0.007763  0.007763  +0.0122  pass    
```

**Kept as the best attempt**: phase passes at every corner of the CI set (margin 2.5 deg);
flatness passes at tt (0.47 dB) and fails at ss (0.73) and ff (0.85), against 1.35/3.74/0.74 dB
for the committed design; area 0.0078 mm2 (estimate), Idd 248 uA at ff (2 uA margin). The
remaining flatness spread is the corner spread of the buffer's delay against one fixed CL.
Gain level unchanged (-16.8 dB, m = 6).

## 3. Attempt 3: k > 1 for the gain level (`apf_a3_k`)

**Idea.** Level = -20 log10(1 + m) with m = 2 / (k x): -9.5 dB needs m = 2 and k x = 1, i.e.
k > 1 since x < 1. Make M1 narrower than M2 so that it runs at a higher current density
(stronger inversion, lower gm/Id) than M2: k = gm2 / gm1 > 1; lower m (R1 = 8..16 units with
R2 = 4) and raise C so that x = C / (C + Cin) approaches 1/k.

**Hand analysis.** With M1 at W/2 the stack current falls (M1 limits it: measured 113 uA tt
against 152 at W1 = W2) and the trip point drops further (V(X) = 0.404 V at W1 = W/1.5). In
weak inversion gm/Id = 1/(n Vt) for both devices whatever the density: M1 only leaves weak
inversion when its Vgs passes vth (0.53 V tt); at Vgs1 = 0.9 - 0.40 = 0.50 V it has not, so the
op gives k = 0.946 (tt), 0.944 (ss), 0.956 (ff): **no k > 1 at 0.9 V**. m = 3 then needs
x = 2 / (k m) = 0.70 and C = 2.3 Cin, about 2 pF; the larger C + Cin lowers Rmos at a given fp
(Rmos = (1 + k) / (2 pi fp (C + Cin)) = 5-6 kohm at 20 MHz against 12 kohm in attempt 2), so
RO / Rmos and the HF error double. The mismatched M1/M2 also lose the linearisation that
matched devices give (Vx = VDD - Vy only for matched devices): THD rises.

**Sweep** (M2 375/0.35 um, BP 0.36 V, CL 5.5 um; level / flatness / phase / THD at tt, ss, ff):

| n1 (m), W1, C | level [dB] | flatness [dB] | phase [deg] | THD [%] |
|---|---|---|---|---|
| 8 (2), W/2, 2.2-4.0 pF | -9.45 at ff only | tt, ss: no all-pass (gain moves > 6 dB); ff 4.5-5.5 | ff 19-21 | 4-7 |
| 8 (2), W/4, 2.2-4.0 pF | - | no all-pass at any corner | - | - |
| 10 (2.5), W/2 - W/4, 2.2-4.0 pF | -10.7 .. -10.8 at ff | tt, ss: no all-pass; ff 1.0-2.7 | ff 5.5-11 | 2.9-13.5 |
| 12 (3), W/2, 2.2 pF | -11.9 | 1.28 / 4.12 / 0.39 | 4.7 / 13.4 / 0.8 | 3.6 / 5.9 / 2.5 |
| 12 (3), W/1.5, 1.8 / 2.2 / 2.6 pF | -11.9 | 1.78/4.11/0.94; 1.18/3.64/0.20; 0.90/3.41/0.72 | 6.6/12.8/4.4; 4.5/10.9/1.3; 3.4/10.7/2.0 | 2.9-3.5 / 4.7-5.8 / 2.0-2.3 |
| 16 (4), W/2 - W/8, 0.8-2.2 pF | -13.6 .. -13.9 | best 1.61 / (no all-pass) / 0.52 | 6.3 / - / 2.8 | 2.5 / 4.0 / 1.9 |
| **12 (3), W1 = 250 um, 2.2 pF, VCR 2.4 um (recorded)** | **-11.9** | **1.19 / 3.68 / 0.21** | **4.4 / 11.0 / 1.3** | **3.2 / 5.2 / 2.1** |

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.7707    0.3895    1.416     +0.584   pass    
fp_high        2 to 20 MHz           >= 20      MHz      24.89     24.15     26.5      +4.15    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -11.9 !   -11.79 !  -11.96 !  -1.96    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.191 !   3.681 !   0.2054    -3.18    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.401     11.01 !   1.286     -6.01    FAIL    
thd            <= 3 %                <= 3       %        3.166 !   5.232 !   2.119     -2.23    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  13.03     13.24     13.46     +26.5    pass    
idd            <= 250 uA             <= 250     uA       128       80.57     209.1     +40.9    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.008691  0.008691  0.008691  +0.0113  pass    
```

**Not kept.** The level comes 4.9 dB closer (-11.9 dB, m = 3) but k stays below 1 at 0.9 V
(M1 does not leave weak inversion), so the all-pass condition is met only through a large C,
which doubles RO/Rmos: ss fails flatness (3.7 dB) and phase (11 deg), and THD fails at tt and ss
(mismatched devices). m = 2 (-9.5 dB) gives an all-pass at ff only. The gain-level row needs a
k that is > 1 and held across corners, which this topology at 0.9 V does not give with sizing
alone.

## 4. Attempt 4: the buffer at L = 0.5 um (`apf_a4_l05`)

**Idea.** L = 0.5 um lowers gds (k closer to 1, so a smaller C meets k m x = 2) and carries
slightly more current per um (0.150 against 0.143 uA/um, hand analysis table 1).

**Hand analysis.** Cgg per um rises from 1.36 to 1.98 fF/um (x1.46) for 5 % more current:
fT falls to about 0.7x that of L = 0.35 um, i.e. the delay that attempt 2's lead capacitor
compensates grows by 1.4x, and a larger C is needed for the larger Cin (x = 0.36 needs
C = 0.56 Cin).

**Sweep** (m = 6, BP 0.36 V, VCR 1.6 um; flatness / phase):

| W, C, CL side | flatness [dB] | phase [deg] |
|---|---|---|
| 300, 0.55 pF, 4.5 / 5.5 um | 0.69 / 0.72 / 1.27; 0.98 / 0.32 / 1.61 | 6.8 / 6.3 / 1.3; 6.9 / 6.1 / 1.3 |
| 300, 0.65 / 0.75 pF | 1.96-3.61 worst | 12-16 |
| 350, 0.55 pF, 4.5 / 5.5 um | 1.01 / 1.89 / 0.98; 0.97 / 1.42 / 0.93 | 5.4 / 5.5 / 8.7; 9.3 / 5.1 / 4.5 |
| 350, 0.65 pF, 4.5 / 5.5 um | 0.89 / 0.51 / 1.43; 1.14 / 0.51 / 1.79 | 7.7 / 7.4 / 7.8; 7.7 / 7.1 / 1.9 |
| **300, 0.55 pF, 4.5 um (recorded)** | **0.69 / 0.72 / 1.27** | **6.8 / 6.3 / 1.3** |

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.794     0.373     1.561     +0.439   pass    
fp_high        2 to 20 MHz           >= 20      MHz      28.76     26.12     31.77     +6.12    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.73 !  -16.61 !  -16.79 !  -6.79    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.6917 !  0.7219 !  1.269 !   -0.769   FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      6.82 !    6.3 !     1.309     -1.82    FAIL    
thd            <= 3 %                <= 3       %        1.034     1.626     0.7342    +1.37    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.45     16.65     16.93     +22.6    pass    
idd            <= 250 uA             <= 250     uA       126       82.15     198.1     +51.9    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.007415  0.007415  0.007415  +0.0126  pass    
```

**Not kept.** Worst flatness 1.27 dB and phase 6.8 deg against 0.85 dB and 2.5 deg at
L = 0.35 um: the slower buffer is not paid back by the smaller gds. L = 0.35 um stays.

## 5. The full corner set of the two best attempts

`--full` (19 conditions) for attempt 2 (`apf_best`) and attempt 1 (`apf_a1_fbb`).

### Attempt 2 (apf_best)

```
row            brief                 limit      unit     tt        ss        ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.938     0.4434    1.834     3.275 !   0.1841    1.081     0.8286    1.072     0.8335    FAILED*   2.262 !   FAILED*   1.307     0.3929    3.669 !   1.578      0.5306     1.993          0.1811          -1.67    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      32.01     29.06     35.28     36.74     27.62     37.12     28.08     35.4      29.29     FAILED*   28.11     FAILED*   25.38     43.56     31.02     34.33      30.07      26.96          40.23           +5.38    FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.66 !  -16.82 !  -16.84 !  -16.6 !   -16.74 !  -16.78 !  -16.78 !  -16.74 !  FAILED*   -16.83 !  FAILED*   -16.78 !  -16.69 !  -16.85 !  -16.67 !   -16.82 !   -16.71 !       -16.79 !        -6.85    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.4654    0.7332 !  0.8464 !  1.171 !   1.832 !   2.008 !   1.787 !   1.775 !   1.234 !   FAILED*   0.7657 !  FAILED*   0.3645    0.6336 !  1.112 !   0.6409 !   0.7749 !   0.4745         0.6562 !        -1.51    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      2.14      2.129     2.541     2.182     2.98      9.898 !   7.356 !   7.138 !   4.496     FAILED*   2.077     FAILED*   2.131     5.847 !   2.661     2.863      2.137      2.353          2.462           -4.9     FAIL    
thd            <= 3 %                <= 3       %        0.9173    1.372     0.6933    0.6252    1.71      0.9757    0.8823    0.8358    1.012     2.801     0.5964    6.025 !   0.7355    1.503     0.5312    1.352      0.697      0.9866         0.9491          -3.03    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.39     17.95     16.87     16.37     17.06     16.89     17.84     17.95     16.77     FAILED*   19.44     FAILED*   18.63     15.03     17.65     17.48      17.33      18.68          14.93           +20.6    FAIL    
idd            <= 250 uA             <= 250     uA       148.6     90.35     248       314.6 !   72.26     151.3     146.6     146.6     151.3     49.45     297.8 !   32.39     189.6     84.25     464.2 !   90.16      246.4      122.9          153             -214     FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763  0.007763   0.007763   0.007763       0.007763        +0.0122  pass    
```

### Attempt 1 (apf_a1_fbb)

```
row            brief                 limit      unit     tt        ss        ff        sf        fs        ll        hh        hl        lh        tt@-40C   tt@85C    ss@-40C   ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  --------  ---------  ---------  -------------  --------------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.9016    0.4267    1.76      3.142 !   0.1771    1.031     0.8002    1.024     0.805     FAILED*   2.178 !   FAILED*   1.26      0.3777    3.525 !   1.517      0.51       1.92           0.1741          -1.52    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      31.43     28.5      34.74     36.23     27.07     36.17     27.73     34.82     28.67     FAILED*   27.42     FAILED*   24.7      43.69     30.36     33.94      29.39      26.34          39.92           +4.7     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.76 !  -16.65 !  -16.82 !  -16.83 !  -16.58 !  -16.73 !  -16.77 !  -16.77 !  -16.73 !  FAILED*   -16.82 !  FAILED*   -16.77 !  -16.67 !  -16.85 !  -16.65 !   -16.81 !   -16.7 !        -16.78 !        -6.85    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3961    1.112 !   0.6366 !  0.9156 !  2.132 !   1.416 !   1.527 !   1.129 !   1.396 !   FAILED*   0.5455 !  FAILED*   0.4705    0.4385    0.7478 !  0.9292 !   0.5622 !   0.6506 !       0.5387 !        -1.63    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      4.738     5.868 !   1.893     2.32      4.587     3.198     6.778 !   2.702     7.936 !   FAILED*   3.065     FAILED*   6.057 !   4.752     2.125     5.725 !    2.648      6.35 !         1.878           -2.94    FAIL    
thd            <= 3 %                <= 3       %        1.005     1.51      0.7505    0.6721    1.887     1.06      0.97      0.922     1.101     3.091 !   0.6422    6.629 !   0.801     1.657     0.5637    1.491      0.7552     1.083          1.04            -3.63    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  17.41     17.99     16.88     16.38     17.08     16.92     17.86     17.98     16.79     FAILED*   19.47     FAILED*   18.64     15.05     17.66     17.51      17.35      18.7           14.95           +20.5    FAIL    
idd            <= 250 uA             <= 250     uA       143.4     89.22     236.1     298.4 !   72.19     146.8     141       141       146.8     51.02     283.2 !   35.26     182.2     83.34     438.8 !   88.65      234.9      119.4          147.7           -189     FAIL    
area           <= 0.02 mm2           <= 0.02    mm2      0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364  0.007364   0.007364   0.007364       0.007364        +0.0126  pass    
```

### Where the full set fails

| row | attempt 2 (apf_best) fails at | attempt 1 (apf_a1_fbb) fails at | cause |
|---|---|---|---|
| fp_low | sf 3.28, tt@85C 2.26, ff@85C 3.67 MHz | sf 3.14, tt@85C 2.18, ff@85C 3.53 MHz | hot/fast-n corners: the trip point V(X) = V(Y) falls further, the VCR's overdrive at VC = 0.45 V rises; the range (1.83 MHz at ff, 27 C) has no margin left for them. A VCR a little narrower, or the fp range re-centred once BP is set by its loop, is needed. |
| tt@-40C, ss@-40C (every AC row) | tt@-40C: VC 0.9 not an all-pass (gain moves 6.2 dB below 3 fp); ss@-40C: 9 VCs not an all-pass | tt@-40C: 3 VCs; ss@-40C: 8 VCs | the weak-inversion stack starves when cold (Idd 49 / 32 uA): fT falls below what the top of the band needs. |
| gain_level | every condition (-16.6 .. -16.85 dB) | every condition | m = 6 (section 3) |
| gain_flatness | ss 0.73, ff 0.85, sf 1.17, fs 1.83, ll 2.01, hh 1.79, hl 1.78, lh 1.23, tt@85C 0.77, ff@-40C 0.63, ff@85C 1.11, tt@0.855V 0.64, tt@0.945V 0.77, ff@-40C@0.945V 0.66 dB; passes tt 0.47, ss@85C 0.36, ss@85C@0.855V 0.47 | every condition except tt 0.40, ss@85C 0.47, ff@-40C 0.44; worst fs 2.13, hh 1.53, ll 1.42 | the resistor/MiM corners (ll, hh, hl, lh) move C against the FETs' Cin (x, hence k m x = 2) and R2 CL against the buffer's delay; fs/sf unbalance M1 against M2 (k and the trip point). |
| phase_fp | ll 9.9, hh 7.4, hl 7.1, ff@-40C 5.8 deg | ss 5.9, hh 6.8, lh 7.9, ss@85C 6.1, tt@0.855V 5.7, ss@85C@0.855V 6.4 deg | as flatness: passive corners move the pole/zero balance; attempt 2's lead zero keeps the FET corners inside 3 deg |
| thd | ss@-40C 6.0 % | tt@-40C 3.1 %, ss@-40C 6.6 % | cold, starved buffer |
| idd | sf 315, tt@85C 298, ff@85C 464 uA | sf 298, tt@85C 283, ff@85C 439 uA | a self-biased weak-inversion stack has no current reference (the committed design draws 301 uA at tt@85C, hand analysis section 1); forward body bias adds M2's threshold spread. The BP feedback loop is the place to hold the current. |
| area, noise, supply | pass (0.0078 mm2, <= 19.4 nV/rtHz) | pass | |

## 6. What the attempts show

- Forward body bias of M2 is worth 2x in fT at the same current: worst flatness over tt/ss/ff
  3.74 -> 1.11 dB, phase 8.5 -> 5.9 deg (attempt 1), with less than half the FET area.
- The lead MiM across R2 (61 fF, zero at ~290 MHz) cancels most of the remaining buffer delay:
  phase 2.1-2.5 deg at tt/ss/ff, flatness 0.47/0.73/0.85 dB (attempt 2). A fixed CL cannot
  follow the 2x spread of the delay between ss and ff; that spread is what is left.
- The BP node must be low-impedance at the signal frequencies, or its pole sits in the band and
  the phase row fails: a 54 kohm divider (Rth 13 kohm, 16.5 uA) works; a bypass capacitor does
  not (it pulls the BP pole down into the band).
- k > 1 is not reached with M1 narrower at 0.9 V: M1 stays in weak inversion (k = 0.95); the
  gain level reaches -11.9 dB (m = 3) only at the cost of ss flatness/phase and THD (attempt 3).
- L = 0.5 um is slower and worse than 0.35 um (attempt 4).
