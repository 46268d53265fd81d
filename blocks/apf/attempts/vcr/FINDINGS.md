# APF section: VCR matching (fp_match) and VC-tracked flatness: design attempts

Netlist variants of `blocks/apf/apf.spice` with kit devices only (sky130_fd_pr), each with its
parameter file here. The block netlist and sizes are unchanged. All figures are ngspice runs at
27 C, VDD 0.9 V: `napto check` at tt/ss/ff (full benches, the 19-point VC grid) and `napto mc`
(30 local-mismatch runs at tt_mm, seed 1, the 10-point VC grid 0.45, 0.50 ... 0.90 V).

Reference, the block as committed (m = 24/4, VCR 3.25/0.9 um, C = 24.2 um cell):
flatness 1.35/3.74/0.74 dB, phase error at fp 8.5/8.3/7.3 deg (tt/ss/ff); fp_match per in-band
VC 0.55..0.80: 10.8 / 8.06 / 5.92 / 4.42 / 3.43 / 2.77 % (threshold estimate 10.6 ... 2.42 %).

## Summary

| attempt | what | fp_match worst (in-band VCs) | band holding 1 % (tt_mm) | flatness tt/ss/ff [dB] | phase at fp tt/ss/ff [deg] | area [mm2] | keep? |
|---|---|---|---|---|---|---|---|
| block | VCR 3.25/0.9 | 10.8 % | none | 1.35 / 3.74 / 0.74 | 8.5 / 8.3 / 7.3 | 0.0129 | - |
| `vcr1_x8` | VCR x8 area, same W/L (3 in series) | 3.76 % | none (1.08 % at 0.80) | 1.47 / 4.04 / 0.69 | 8.3 / 8.0 / 7.1 | 0.0131 | no |
| `vcr1_x32` | VCR x32 area, same W/L (6 in series) | 2.01 % | VC >= 0.70 (fp >= 11 MHz) | 1.85 / 4.66 / 0.52 | 7.3 / 6.7 / 6.2 | 0.0135 | as a step |
| `vcr1_x32_lowwl` | x32, W/L x0.88 (band at higher VC) | 2.13 % | VC >= 0.70 | 1.69 / 4.28 / 0.56 | 7.3 / 6.9 / 6.5 | 0.0135 | no |
| `vcr2_m4par` | second VCR XM4 across R2, m = 22/4 | 10.8 % | none | **0.33** / 3.27 / 1.09 | 13.0 / 11.4 / 12.4 | 0.0127 | for flatness at tt only |
| `vcr3_x64_rp` | VCR x64 + poly XRP across the VCR | **0.81 %** | all in-band VCs | 2.20 / no figure* / 0.92 | 5.8 / - / 5.1 | 0.0172 | no (ss VC 0.9 not an all-pass) |
| **`vcr3_x54_rp`** | VCR 21.8/(8 x 0.9) (x54) + XRP | **0.81 %** | **all in-band VCs (2-20 MHz)** | 2.17 / 5.09 / 0.89 | 6.0 / 5.3 / 5.3 | 0.0171 | **yes, for matching** |
| `vcr3_x64_rp_m4` | x64 + XRP + XM4 (6 in series) across R2, m = 22/4 | 1.03 % | VC >= 0.60 | 0.94 / 4.23 / 0.92 | 13.3 / 12.0 / 13.0 | 0.0170 | no |

\* at ss, VC = 0.9 (fp 21.7 MHz) the gain moves 6.26 dB below 3 fp, outside the bench's 6 dB
all-pass window, so the whole ss column has no figure.

Best figures: **fp_match 0.81 % worst over the band** (`vcr3_x54_rp`, every in-band VC at
tt_mm, band 1.23-20.3 MHz at ss to 1.53-23.4 MHz at ff), and, separately, **flatness 0.33 dB at tt**
with a VC-tracked m (`vcr2_m4par`). Nothing here meets flatness at ss or phase at fp at any
corner together with flatness; the two fixes do not combine (attempt 3c).

## Commands

Every attempt NAME was measured with

    cd /work/main && taskset -c 2,3 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/vcr/NAME.spice --params blocks/apf/attempts/vcr/NAME_params.spice --corners tt,ss,ff
    cd /work/main && taskset -c 2,3 .venv/bin/napto mc --netlist $PWD/blocks/apf/attempts/vcr/NAME.spice --params $PWD/blocks/apf/attempts/vcr/NAME_params.spice --jobs 2

`napto mc` needs absolute paths: with a relative `--params` the persistent worker's deck
includes the parameter file by the relative path from its own run folder and ngspice dies while
loading (`napto: error: nominal section: failed twice (w0: ngspice worker died in load)`);
`napto check` takes relative paths. The scratch sweeps (generator, runner) live in
`build/attempts_vcr/` (not committed); each run's report is in `build/check/attempts/` and
`build/mc/attempts/`.

Two notes on reading the mc tables:
- The mc band is the set of grid VCs (0.05 V step) whose nominal fp lies in 2-20 MHz. An
  attempt whose fp(VC 0.55) falls below 2 MHz drops that VC from the row, although the band
  still starts near there; each attempt below states where 2 MHz actually falls.
- The threshold estimate divides the VCR's threshold variance by the number of nfet_03v3_nvt
  devices, assuming they are all in series in the VCR. With XM4 (attempt 2) the count includes
  XM4's devices, so the estimate is too low there (6 % against the Monte Carlo's 10.8 %); the
  Monte Carlo figure is the one to read.

## Hand analysis: how far matching can go

fp = (1 + k)/(2 pi Rmos (C + Cin)). A threshold shift dVth of the VCR acts like -dVC, so

    fp_match = sqrt(2) sigma_Vth |d ln fp/dVC| = sqrt(2) (A_VT / sqrt(W L)) s(VC)

From the block's Monte Carlo (sigma_Vth = 4.5 mV at 2.9 um2): s = 10.8 %/(1.414 x 4.5 mV) = **17 /V
at VC 0.55 (fp 2.3 MHz)** and 4.4 /V at VC 0.80 (fp 18 MHz), i.e. the low end is moderate
inversion (Vov = VC - 0.45 V - vth(~0.11 V) ~ 0; in strong inversion s = 1/Vov would be
infinite there, the real device stays at about 17 /V).

- 1 % at VC 0.55 needs sigma_Vth <= 1 %/(1.414 x 17 /V) = 0.42 mV: W L >= (7.7/0.42)^2 = 340 um2
  (x116 the block's VCR; at the same W/L 3.6: W 35 um, L 9.7 um = 11 devices of 0.9 um in series).
- 1 % at VC 0.80 needs 1.6 mV: W L >= 22 um2 (x8).
- A floor that no VCR law beats: fp must move 10:1 over at most the VC sweep of 0.45 V, so the
  largest slope is at least ln(10)/0.45 V = 5.1 /V (an exponential law spread evenly over the
  whole sweep) and sigma_Vth <= 1.39 mV, W L >= 31 um2. A triode law G ~ Vov with Vov(0.9 V) =
  0.34 V puts 10:1 into Vov = 0.034-0.34 V and s = 29 /V at the low end: strong inversion is
  worse than the real device's moderate-inversion law, and a lower W/L (band at higher VC) only
  moves the band 0.01-0.02 V before fp_high at ss (22.3 MHz today) runs out.
- Gate capacitance: thick-oxide gate, about 3 fF/um2 (estimate, not measured here), split
  between Y, X and the series nodes: 340 um2 would be about 1 pF, comparable with C (1.19 pF) and
  Cin (1.7 pF). At the sizes run here (up to 166 um2) fp at VC 0.9 did not fall (24.3 -> 24.5 MHz
  at x32: the 0.85 um devices' lower vth makes up for it); what moved was the shape: flatness
  at tt 1.35 -> 1.85 dB and phase error 8.5 -> 7.3 deg at x32 (the gate capacitance at X and Y
  works like the buffer's own Cin/Cx).

**The lever that changes the law: a fixed conductance across the VCR.** With a poly resistor
G_R = a G_lo (G_lo the conductance for 2 MHz) in parallel with the VCR, only the VCR's part of
G carries threshold mismatch:

    fp_match(f) = sqrt(2) sigma_Vth s_VCR(f - f_R) (f - f_R)/f       (f_R = a x 2 MHz)

At the low end the VCR carries only (1 - a) of G: with a = 0.65, f = 2 MHz the factor is
0.35 x (23.5/17) = 0.5 of the VCR-only figure, and the worst point moves into the band (3-5
MHz), where the gain is about 25-40 %. The cost: the band's bottom is now set by G_R, which must
stay below G_lo at every corner (ff: fp(VC 0.45) = 0.56 MHz from the VCR alone, so f_R <=
1.4 MHz at ff), and the poly resistor's corners and temperature coefficient do not follow the
VCR's (see the full set under attempt 3).

Poly mismatch is negligible here: 8 units of 1.41 x 45 um (about 0.45 % sigma each, from the
kit's 1.4 % at 1.41 x 5 um) give 0.16 % on R_P, times its share of G.

## Hand analysis: VC-tracked flatness (attempt 2)

Thevenin view of the buffer (gain -k, output resistance RO): at high frequency the VCR current
2 Vy/Rmos flows in RO, so the effective k falls to k (1 - 2 RO/Rmos) and the section is flat
only if

    m_eff k x = 2 (1 + 2 RO/Rmos)

m_eff = R1/R2_eff must rise with the conductance of the VCR: R2_eff must fall by
2 R2 RO (G_hi - G_lo) = 2 x 8.9 kohm x 350 ohm x 0.9 x 0.2 mS = **1.1 kohm (13 % of R2) from the
bottom to the top of the band** (tt).
- A VCR XM4 (gate VC) across the R2 chain: R2 || R4 = R2/(1 + R2 G4) with G4 proportional to the
  VCR's G (same device, same bias 0.45 V at both ends). 13 % at the top needs R2 G4_hi = 0.16,
  G4_hi = 18 uS, W4/L4 = 3.6 x 18/220 = 0.3 (e.g. 0.42-0.6 um over 2 x 0.9 um), and the law
  is nearly linear in G (error about 1 % of R2 at mid band).
- A VCR in series with R2 needs R4 = 124 ohm at the top and 1.24 kohm at the bottom (W4/L4 about
  130) and follows 1/G, a hyperbola that makes most of its change at the low end (5 % of R2, 0.4
  dB, off at mid band). Not built.
- RO is 350/628/193 ohm at tt/ss/ff: a VC-tracked m cannot follow the corner. Right at tt it is
  2x too small at ss and 1.8x too large at ff, so at the top of the band at ss the residual is
  4 (628 - 350)/5 kohm = 22 %, about 1.8 dB, before the buffer's own pole (110 MHz at ss).
- Phase at fp: the section's phase at its pole is -45 deg - atan(g), g the HF/DC gain ratio,
  plus the buffer's lag, about atan(fp/f_buffer) = 5.6 deg at 20 MHz (tt, f_buffer = 204 MHz).
  With g = 1 (flat) the lag is left uncovered; the block's m = 6 makes g < 1 at the top, which
  covers part of the lag at the price of flatness. A real m cannot hold both: flatness and
  phase at fp pull m in opposite directions at the top of the band.

## Attempt 1: the VCR sized for matching (`vcr1_*`)

Idea: W and L scaled at the block's W/L = 3.61 (L <= 0.9 um per device: devices in series,
`XM3`, `XM3B`, ... between Y and X, gate VC, bulk VSS; one size per device, `apf_wr`, `apf_lr`,
`apf_nfr`).

Sweep (`build/attempts_vcr/s1.py`, check + mc each), fp_match per in-band VC 0.55 / 0.60 /
0.65 / 0.70 / 0.75 / 0.80 (%):

| area | devices | W / L each [um] | fp_match per VC (%) | flatness tt/ss/ff | phase tt/ss/ff |
|---|---|---|---|---|---|
| x1 (block) | 1 | 3.25 / 0.9 | 10.8 / 8.06 / 5.92 / 4.42 / 3.43 / 2.77 | 1.35 / 3.74 / 0.74 | 8.5 / 8.3 / 7.3 |
| x2 | 2 | 4.60 / 0.636 | 8.01 / 6.00 / 4.42 / 3.33 / 2.61 / 2.14 | 1.22 / 4.02 / 0.73 | 8.3 / 8.3 / 7.5 |
| x4 | 2 | 6.50 / 0.9 | 5.69 / 4.28 / 3.17 / 2.41 / 1.91 / 1.57 | 1.40 / 3.90 / 0.72 | 8.4 / 8.2 / 7.2 |
| x8 | 3 | 9.19 / 0.85 | 3.76 / 2.83 / 2.10 / 1.61 / 1.29 / 1.08 | 1.47 / 4.04 / 0.69 | 8.3 / 8.0 / 7.1 |
| x16 | 4 | 13.0 / 0.9 | 2.69 / 2.03 / 1.52 / 1.18 / 0.97 / 0.83 | 1.58 / 4.22 / 0.64 | 8.0 / 7.6 / 6.8 |
| x32 | 6 | 18.38 / 0.85 | 2.01 / 1.54 / 1.17 / 0.93 / 0.77 / 0.68 | 1.85 / 4.66 / 0.52 | 7.3 / 6.7 / 6.2 |

What the sweep showed: the low end follows 1/sqrt(area) (10.8 -> 3.76 -> 2.69 -> 2.01 against
3.82, 2.70, 1.91 expected): the threshold term dominates there. At the top the Monte Carlo sits
above the threshold estimate by a second term that also falls with area (sqrt(2.77^2 - 2.42^2)
= 1.35 % at x1, 0.53 % at x32: the VCR's current-factor mismatch and the rest of the section).
fp hardly moves (fp_high 24.3-24.5 MHz tt). The band holds 1 % only from VC 0.70 (fp 11 MHz) at
x32; the low end would need x116 (hand analysis). The lower W/L (`vcr1_x32_lowwl`, W 16.2 um,
fp_high ss 20.2 MHz, no margin left) moved the band's bottom by 0.01 V and made fp_match
slightly worse (2.13 %) at the same grid VC: in moderate inversion the slope at a given fp does
not fall enough to pay for the smaller area.

Worth keeping: x32 as the step that shows the area law; not alone (2 % at the low end).

### vcr1_x8

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.2791    0.1306    0.5626    +1.44     pass    
fp_high        2 to 20 MHz           >= 20      MHz      24.48     22.81     26.62     +2.81     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.67 !  -16.83 !  -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.474 !   4.038 !   0.6945 !  -3.54     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      8.296 !   8.004 !   7.051 !   -3.3      FAIL    
thd            <= 3 %                <= 3       %        0.9492    1.983     0.4846    +1.02     pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.37     14.58     14.2      +25.4     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01305   0.01305   0.01305   +0.00695  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr1_x8.spice, blocks/apf/attempts/vcr/vcr1_x8_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.78    0.0329    -16.84    0.0%  dB
  gain_flatness          <= 0.5     1.229    0.0814     1.449    0.0%  dB
  phase_fp               <= 5.0     8.007     0.261       8.5    0.0%  deg
  fp_match               <= 1.0                         3.761    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55       3.76 | 3.57
    VC 0.6        2.83 | 2.65
    VC 0.65        2.1 | 1.92
    VC 0.7        1.61 | 1.4
    VC 0.75       1.29 | 1.05
    VC 0.8        1.08 | 0.818
FAIL: some runs or rows outside the limits
```

### vcr1_x32

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.2797    0.1327    0.557     +1.44     pass    
fp_high        2 to 20 MHz           >= 20      MHz      24.49     22.95     26.54     +2.95     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.67 !  -16.83 !  -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.845 !   4.658 !   0.5212 !  -4.16     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      7.288 !   6.683 !   6.163 !   -2.29     FAIL    
thd            <= 3 %                <= 3       %        1.065     2.144     0.5599    +0.856    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.36     14.55     14.21     +25.4     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01353   0.01353   0.01353   +0.00647  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr1_x32.spice, blocks/apf/attempts/vcr/vcr1_x32_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.76    0.0292    -16.82    0.0%  dB
  gain_flatness          <= 0.5      1.62    0.0694     1.732    0.0%  dB
  phase_fp               <= 5.0     6.888     0.234     7.368    0.0%  deg
  fp_match               <= 1.0                         2.015    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55       2.01 | 1.82
    VC 0.6        1.54 | 1.35
    VC 0.65       1.17 | 0.978
    VC 0.7       0.925 | 0.712
    VC 0.75      0.774 | 0.534
    VC 0.8       0.677 | 0.417
FAIL: some runs or rows outside the limits
```

### vcr1_x32_lowwl

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.2465    0.1167    0.4917    +1.51     pass    
fp_high        2 to 20 MHz           >= 20      MHz      21.72     20.2      23.62     +0.204    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.67 !  -16.83 !  -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.693 !   4.278 !   0.5626 !  -3.78     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      7.284 !   6.872 !   6.471 !   -2.28     FAIL    
thd            <= 3 %                <= 3       %        1.028     2.1       0.5276    +0.9      pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.6      14.07     14.45     +25.4     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01346   0.01346   0.01346   +0.00654  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr1_x32_lowwl.spice, blocks/apf/attempts/vcr/vcr1_x32_lowwl_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.76    0.0292    -16.82    0.0%  dB
  gain_flatness          <= 0.5     1.721    0.0701     1.833    0.0%  dB
  phase_fp               <= 5.0     7.188     0.234     7.668    0.0%  deg
  fp_match               <= 1.0                          2.13    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55       2.13 | 1.93
    VC 0.6        1.62 | 1.44
    VC 0.65       1.23 | 1.04
    VC 0.7       0.969 | 0.758
    VC 0.75      0.804 | 0.569
    VC 0.8       0.699 | 0.444
    VC 0.85      0.635 | 0.358
FAIL: some runs or rows outside the limits
```

## Attempt 2: a second VCR in the R2 path (`vcr2_m4par`)

Idea: XM4 + XM4B (nfet_03v3_nvt, gate VC, bulk VSS, 2 in series, `apf_w4`, `apf_l4`,
`apf_nf4`) from X to OUT, across the whole R2 chain, so R2_eff and m_eff track VC (hand analysis
above: W4/L4 about 0.3); with m re-chosen.

Sweep (`build/attempts_vcr/s2.py`, `s2b.py`, check at tt/ss/ff), worst flatness / phase error:

| m (R1/R2 units) | XM4 | flatness tt/ss/ff [dB] | phase tt/ss/ff [deg] | level tt [dB] |
|---|---|---|---|---|
| 24/4 | none (block) | 1.35 / 3.74 / 0.74 | 8.5 / 8.3 / 7.3 | -16.8 |
| 23/4 | none | 1.91 / 4.72 / 0.92 | 5.5 / 5.1 / 4.7 | -16.5 |
| 22/4 | none | 2.84 / no figure / 1.60 | 2.5 / - / 1.6 | -16.1 |
| 24/4 | 2 x 0.42/0.9 | 0.92 / 2.75 / 1.53 | 14.4 / 13.3 / 14.6 | -17.5 |
| 24/4 | 2 x 0.6/0.9 | 1.15 / 1.72 / 2.49 | 18.8 / 18.2 / 17.7 | -18.1 |
| 24/4 | 2 x 1.3/0.9 | 4.0 / 1.6 / 5.4 | 28.2 / 28.4 / 28.1 | -19.8 |
| 23/4 | 2 x 0.42/0.9 | 0.60 / 3.33 / 0.82 | 11.1 / 9.6 / 11.5 | -17.1 |
| 23/4 | 3 x 0.42/0.9 | 1.11 / 3.78 / 0.28 | 9.5 / 8.3 / 9.6 | -16.9 |
| 23/4 | 4 x 0.42/0.9 | 1.37 / 4.02 / 0.17 | 8.7 / 7.6 / 8.0 | -16.8 |
| 22/4 | 2 x 0.42/0.9 | 1.41 / 4.32 / 0.46 | 8.3 / 6.3 / 8.1 | -16.8 |
| **22/4** | **2 x 0.6/0.9** | **0.33** / 3.27 / 1.09 | 13.0 / 11.4 / 12.4 | -17.4 |
| 22/4 | 3 x 0.5/0.9 | 1.59 / 4.38 / 0.46 | 7.9 / 6.2 / 7.4 | -16.7 |

What the sweep showed: per VC at tt (24/4, 2 x 0.42) the block's error, 0.85 dB at the bottom
and 1.35 dB at the top of opposite sign, became 0.92 dB at the bottom falling to 0.16 dB at the
top: XM4 corrects the top as predicted, and the bottom then needs a smaller m (22/4). With
m = 22/4 and XM4 2 x 0.6/0.9 the flatness at tt is 0.33 dB over the whole band (0.5 dB row met at
tt, yield 93 % in the Monte Carlo), but not at ss (3.3 dB: RO is 1.8x tt's) or ff (1.1 dB, over-
compensated). The phase error at fp rises from 8.5 to 13 deg: with the gain flat the buffer's lag
is no longer offset (hand analysis). The sweep traces the trade: every point that lowers the
flatness raises the phase error; no XM4 size or m puts both under their limits at one corner.
fp_match is unchanged (10.8 %, XM4 does not touch the pole; at high VC its own mismatch adds,
see attempt 3c).

Worth keeping: only if flatness at tt is the row that matters; it trades 4.5 deg of phase at fp
for it and leaves ss. Not kept for the combined design.

### vcr2_m4par

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.2993    0.1335    0.6269    +1.37     pass    
fp_high        2 to 20 MHz           >= 20      MHz      22.44     21.28     23.88     +1.28     pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -17.36 !  -17.02 !  -17.55 !  -7.55     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.3344    3.265 !   1.087 !   -2.77     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      12.98 !   11.36 !   12.39 !   -7.98     FAIL    
thd            <= 3 %                <= 3       %        1.279     2.268     0.877     +0.732    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.21     14.5      13.95     +25.5     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01271   0.01271   0.01271   +0.00729  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr2_m4par.spice, blocks/apf/attempts/vcr/vcr2_m4par_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -17.23     0.123    -17.45    0.0%  dB
  gain_flatness          <= 0.5     0.344     0.111    0.6269   93.3%  dB
  phase_fp               <= 5.0      11.7      1.17      13.7    0.0%  deg
  fp_match               <= 1.0                          10.8    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55       10.8 | 6
    VC 0.6        8.09 | 4.38
    VC 0.65       5.96 | 3.11
    VC 0.7        4.48 | 2.21
    VC 0.75       3.51 | 1.62
    VC 0.8        2.86 | 1.24
    VC 0.85       2.42 | 0.985
FAIL: some runs or rows outside the limits
```

## Attempt 3: combinations (`vcr3_*`)

### 3a/3b: large VCR with a poly resistor across it (`vcr3_x64_rp`, `vcr3_x54_rp`)

Idea: the hand analysis's fixed conductance: XRP_1..8 (res_high_po_1p41, own length `apf_rpl`,
8 x 45 um, about 85 kohm) from Y to X, across a VCR of 8 devices in series, L 0.9 um each.
f_R (fp with the VCR off) = 1.32 / 1.23 / 1.53 MHz at tt/ss/ff, a = 0.66 of the band's bottom.
C, m and the buffer are the block's.

Sweep (`build/attempts_vcr/s3.py`, `s4.py`, `final.py`):

| VCR | R_P | fp_match per VC 0.55 / 0.60 / 0.65 / 0.70 / 0.75 / 0.80 (%) | fp_low / fp_high ss [MHz] |
|---|---|---|---|
| x32 (6 x 18.38/0.85) | 8 x 45 um | 1.35 / 1.21 / 0.99 / 0.81 / 0.69 / 0.61 | no figure (VC 0.9 at 24 MHz, 6.4 dB) |
| x32 | 8 x 60 um | 1.46 / 1.26 / 1.01 / 0.82 / 0.69 / 0.62 | no figure |
| x64 (8 x 23.4/0.9) | 8 x 45 um | 0.81 / 0.73 / 0.59 / 0.48 / 0.41 / 0.37 | no figure (VC 0.9 at 21.7 MHz, 6.26 dB) |
| x56 (8 x 20.5/0.9) | 8 x 45 um | 0.81 / 0.75 / 0.61 / 0.50 / 0.42 / 0.38 (0.35 at 0.85) | 1.23 / **19.1** (fails) |
| **x54 (8 x 21.8/0.9)** | **8 x 45 um** | **0.81 / 0.74 / 0.60 / 0.49 / 0.41 / 0.37 (0.34 at 0.85)** | 1.23 / 20.3 |
| x54 | 8 x 45 um, check only: W 22.6 | - | 1.24 / 21.0 (flatness ss 5.36) |

What the sweep showed: the resistor cut the low end by 1.5x at x32 (2.01 -> 1.35 %), as the
hand formula gives (0.2-0.35 of the VCR's share at 2 MHz, less at 3-5 MHz); with x54-x64 area
**every in-band VC holds 1 % (worst 0.81 % at VC 0.55, fp 3.0 MHz)**. The 2 MHz edge is at VC
about 0.51 (fp 1.84 MHz at 0.50), where R_P carries 66 % of G, so the edge is below the 0.81 %
figure (the x64 + XM4 run, which has VC 0.50 in band, shows 0.91 % there against 1.03 % at 0.55).
The Monte Carlo now agrees with the threshold estimate (0.81 against 0.87 %): the threshold term
is the one left. The top of the band at ss is the limit on W: the ss flatness grows fast with fp
(4.5 dB at 17.5 MHz, over 6 dB at 21.7 MHz, which the bench no longer reads as an all-pass), so
W is set just above fp_high = 20 MHz at ss (21.8 um, 20.3 MHz). R_P alone moves fp_low from
0.28 to 1.32 MHz at tt and 1.53 at ff (<= 2 MHz at tt/ss/ff).

Cost: flatness at tt 1.35 -> 2.17 dB and at ss 3.74 -> 5.09 dB (the top of the band now has the
VCR's gate capacitance, 157 um2, on X and Y and a larger ss fp); phase error at fp improves,
8.5/8.3/7.3 -> 6.0/5.3/5.3 deg; THD 1.18 % (tt); area 0.0171 mm2 (0.0129). Over the full set
(`napto check ... --full`, 19 conditions) the band moves with the poly's temperature coefficient
against the VCR's: fp_low 2.32 MHz at ff@85C (fails; block 1.59), fp_high 19.2 / 17.7 / 19.1 /
19.8 / 19.0 MHz at tt@85C / ss@85C / hh / lh / ss@85C@0.855V (fail; the block fails only ss@85C,
19.4); the -40 C conditions and fs have no figure for either design (the buffer's current at
-40 C, hand-analysis section 1). A real design would need R_P smaller (f_R about 1.0 MHz), which
costs some of the gain at the low end (R_P 8 x 60 um at x32: 1.46 against 1.35 %), and a
little more W.

Worth keeping: **yes, `vcr3_x54_rp` is the best matching design**: fp_match 0.81 % worst over
the band at tt_mm, band held at tt/ss/ff (27 C). It fails the full set's band at 85 C by up to
2.3 MHz at the top and 0.3 MHz at the bottom, and worsens flatness.

#### vcr3_x64_rp

```
row            brief                 limit      unit     tt        ss       ff        margin    result  
-------------  --------------------  ---------  -------  --------  -------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9      0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.341     FAILED*  1.567     +0.433    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      23.05     FAILED*  24.88     +3.05     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  FAILED*  -16.83 !  -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       2.2 !     FAILED*  0.9209 !  -1.7      FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      5.817 !   FAILED*  5.141 !   -0.817    FAIL    
thd            <= 3 %                <= 3       %        1.209     2.321    0.6775    +0.679    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.6      FAILED*  14.49     +25.4     FAIL    
idd            <= 250 uA             <= 250     uA       130.5     69.34    239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01718   0.01718  0.01718   +0.00282  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a      n/a       -         napto mc
  fp_low @ ss: VC 0.9: not an all-pass: the gain moves 6.26 dB from its DC value below 3 times the -90 degree frequency (21.73 MHz; window 6 dB)
  gain_level @ ss: VC 0.9: not an all-pass: the gain moves 6.26 dB from its DC value below 3 times the -90 degree frequency (21.73 MHz; window 6 dB)
  gain_flatness @ ss: VC 0.9: not an all-pass: the gain moves 6.26 dB from its DC value below 3 times the -90 degree frequency (21.73 MHz; window 6 dB)
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr3_x64_rp.spice, blocks/apf/attempts/vcr/vcr3_x64_rp_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.77    0.0204    -16.81    0.0%  dB
  gain_flatness          <= 0.5      1.91    0.0457     2.001    0.0%  dB
  phase_fp               <= 5.0     5.506     0.167     5.877    0.0%  deg
  fp_match               <= 1.0                        0.8065    pass  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55      0.807 | 0.865
    VC 0.6       0.729 | 0.799
    VC 0.65      0.589 | 0.642
    VC 0.7       0.481 | 0.492
    VC 0.75      0.407 | 0.38
    VC 0.8       0.368 | 0.302
FAIL: some runs or rows outside the limits
```

#### vcr3_x54_rp

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.324     1.232     1.533     +0.467    pass    
fp_high        2 to 20 MHz           >= 20      MHz      21.62     20.29     23.36     +0.292    pass    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -16.77 !  -16.67 !  -16.83 !  -6.83     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       2.169 !   5.087 !   0.8886 !  -4.59     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      6.002 !   5.264 !   5.314 !   -1        FAIL    
thd            <= 3 %                <= 3       %        1.176     2.278     0.6487    +0.722    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.7      14.85     14.59     +25.2     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01711   0.01711   0.01711   +0.00289  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr3_x54_rp.spice, blocks/apf/attempts/vcr/vcr3_x54_rp_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.77    0.0204    -16.81    0.0%  dB
  gain_flatness          <= 0.5     2.186    0.0473      2.28    0.0%  dB
  phase_fp               <= 5.0     5.937     0.169     6.313    0.0%  deg
  fp_match               <= 1.0                        0.8077    pass  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.55      0.808 | 0.871
    VC 0.6       0.738 | 0.812
    VC 0.65        0.6 | 0.656
    VC 0.7       0.488 | 0.505
    VC 0.75      0.414 | 0.391
    VC 0.8       0.371 | 0.31
    VC 0.85      0.344 | 0.254
FAIL: some runs or rows outside the limits
```

Full set of `vcr3_x54_rp` (`napto check ... --full`), rows that depend on the band and shape:

```
row            brief                 limit      unit     tt        ss        ff        sf        fs       ll        hh        hl        lh        tt@-40C  tt@85C    ss@-40C  ss@85C   ff@-40C  ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
fp_low         2 to 20 MHz           <= 2       MHz      1.324     1.232     1.533     1.975     FAILED*  1.719     1.063     1.345     1.357     FAILED*  1.828     FAILED*  1.513    FAILED*  2.316 !   FAILED*    1.197      1.827          1.139           -0.316    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      21.62     20.29     23.36     24.89     FAILED*  24.91     19.09 !   23.96     19.8 !    FAILED*  19.2 !    FAILED*  17.74 !  FAILED*  20.74     FAILED*    20         18.99 !        26.21           -2.26     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       2.169 !   5.087 !   0.8886 !  0.4098    FAILED*  3.524 !   1.442 !   3.518 !   1.358 !   FAILED*  0.479     FAILED*  1.125 !  FAILED*  0.2679    FAILED*    0.7973 !   2.835 !        2.283 !         -4.59     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      6.002 !   5.264 !   5.314 !   5.6 !     FAILED*  2.199     11.23 !   1.585     9.648 !   FAILED*  5.904 !   FAILED*  6.613 !  FAILED*  4.953     FAILED*    5.872 !    6.711 !        4.595           -6.23     FAIL    
thd            <= 3 %                <= 3       %        1.176     2.278     0.6487    0.5019    3.157 !  1.206     1.185     1.067     1.309     7.765 !  0.4379    FAILED*  0.7335   3.172 !  0.2761    2.108      0.6894     1.192          1.542           -4.76     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.7      14.85     14.59     14.4      FAILED*  14.55     14.75     15.41     13.88     FAILED*  16.21     FAILED*  16.31    FAILED*  16.12     FAILED*    14.69      16.33          13.03           +23.7     FAIL    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     316.2 !   51.44    130.5     130.5     130.5     130.5     22.79    339.1 !   9.804    201.3    50.97    560.7 !   74.42      225.1      125.7          102.4           -311      FAIL    
```

The same rows of the block (copy of `apf.spice` run the same way):

```
row            brief                 limit      unit     tt        ss        ff        sf        fs       ll        hh        hl        lh        tt@-40C  tt@85C    ss@-40C  ss@85C    ff@-40C  ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
fp_low         2 to 20 MHz           <= 2       MHz      0.2753    0.1226    0.5785    1.16      FAILED*  0.3124    0.2459    0.3102    0.2474    FAILED*  0.9316    FAILED*  0.5126    FAILED*  1.594     0.5313     0.1351     0.8606         0.02576         +0.406    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      24.28     22.31     26.71     28.34     FAILED*  27.69     21.59     26.95     22.13     FAILED*  21.46     FAILED*  19.43 !   FAILED*  23.61     26.97      22.37      20.89          30.16           -0.566    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.352 !   3.741 !   0.7439 !  0.8228 !  FAILED*  2.539 !   1.924 !   2.646 !   1.807 !   FAILED*  0.8975 !  FAILED*  0.9945 !  FAILED*  0.6842 !  3.319 !    0.8922 !   1.92 !         1.373 !         -3.24     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      8.537 !   8.338 !   7.308 !   7.507 !   FAILED*  2.406     13.39 !   4.232     11.8 !    FAILED*  8.055 !   FAILED*  9.329 !   FAILED*  6.797 !   7.535 !    8.183 !    9.511 !        6.896 !         -8.39     FAIL    
thd            <= 3 %                <= 3       %        0.9952    1.971     0.5933    0.5087    2.777    0.9896    1.031     0.8698    1.142     6.998 !  0.4595    FAILED*  0.6525    2.741    0.3976    1.827      0.6098     1.039          1.265           -4        FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  14.4      14.67     14.17     13.92     FAILED*  13.77     14.96     15.02     13.7      FAILED*  15.99     FAILED*  15.51     FAILED*  15.78     14.43      14.39      15.52          12.56           +24       FAIL    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     316.2 !   51.44    130.5     130.5     130.5     130.5     22.79    339.1 !   9.804    201.3     50.97    560.7 !   74.42      225.1      125.7          102.4           -311      FAIL    
```

### 3c: matching and VC-tracked m together (`vcr3_x64_rp_m4`)

Idea: `vcr3_x64_rp` plus attempt 2's XM4 across R2, made larger for its own matching (6 devices
of 1.8/0.9 um in series, W/L 0.33 as 2 x 0.6/0.9, area 9.7 um2), m = 22/4.

Sweep (`s4.py`): with XM4 2 x 0.6/0.9 (1.1 um2) on an x32 VCR, fp_match rose at the top of the
band from 0.61 to 1.07 % (VC 0.80): fp is read at the -90 deg crossing, which the all-pass zero
moves, and m_eff now carries XM4's threshold spread (sigma about 7 mV at 1.1 um2) in the part of
G2 that it holds at high VC. With XM4 at 9.7 um2 the high end is 0.56 % but the worst point is
1.03 % (VC 0.55); flatness 0.94/4.23/0.92 dB, phase 13.3/12.0/13.0 deg, fp_high at ss 19.9 MHz
(fails by 0.1 MHz: XM4 lowers k and so fp).

Worth keeping: no. It loses the matching of 3b (1.03 against 0.81 %), keeps the phase penalty of
attempt 2 and flattens only tt and ff.

```
row            brief                 limit      unit     tt        ss        ff        margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.459     1.351     1.7       +0.3      pass    
fp_high        2 to 20 MHz           >= 20      MHz      20.71     19.89 !   21.87     -0.109    FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -17.56 !  -17.33 !  -17.74 !  -7.74     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       0.9433 !  4.225 !   0.9223 !  -3.73     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      13.3 !    12.01 !   13 !      -8.3      FAIL    
thd            <= 3 %                <= 3       %        1.55      2.704     1.017     +0.296    pass    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  15.04     15.2      14.93     +24.8     pass    
idd            <= 250 uA             <= 250     uA       130.5     69.34     239.6     +10.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01704   0.01704   0.01704   +0.00296  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
```

```
napto mc apf @ tt_mm: 30 runs, seed 1  (attempt: blocks/apf/attempts/vcr/vcr3_x64_rp_m4.spice, blocks/apf/attempts/vcr/vcr3_x64_rp_m4_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -17.47    0.0272    -17.52    0.0%  dB
  gain_flatness          <= 0.5    0.9181    0.0646     1.067    0.0%  dB
  phase_fp               <= 5.0      12.3     0.202     12.65    0.0%  deg
  fp_match               <= 1.0                         1.034    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5       0.913 | 0.562
    VC 0.55       1.03 | 0.664
    VC 0.6       0.962 | 0.602
    VC 0.65      0.828 | 0.473
    VC 0.7       0.711 | 0.354
    VC 0.75      0.621 | 0.267
    VC 0.8       0.557 | 0.207
    VC 0.85      0.515 | 0.166
FAIL: some runs or rows outside the limits
```

## The lowest fp_match over the whole band

- With the VCR alone, the low end (fp 2-3 MHz) is moderate inversion with |d ln fp/dVC| = 17 /V,
  and fp_match = 1.414 x (7.7 mV um / sqrt(WL)) x 17 /V: 10.8 % at 2.9 um2, 2.0 % at 94 um2
  (simulated, x32). **1 % at the band's bottom needs about 340 um2** (W 35 um, 11 x 0.9 um in
  series), about 1 pF of gate capacitance (estimate), as much as C; the top of the band
  (s = 4.4 /V) holds 1 % from 22 um2. Even an ideal law spread evenly over the whole 0.45 V sweep
  (s = 5.1 /V) needs 31 um2; stronger inversion (a triode law, Vov <= 0.34 V at VC 0.9 V) gives
  s = 29 /V at the bottom and is worse, and a lower W/L cannot move the band more than 0.02 V
  before fp_high at ss is lost.
- **Which part of the band holds 1 %** (tt_mm, in-band grid VCs): the block, none; x8 (23 um2),
  none (1.08 % at fp 18 MHz); x32 (94 um2), fp >= 11 MHz (VC >= 0.70); x54 + poly resistor
  across the VCR (157 um2 of gate, 8 x 45 um of poly), **all of it, worst 0.81 % at 3 MHz**.
- A fixed poly conductance across the VCR (66 % of G at 2 MHz) takes the threshold out of the
  bottom of the band; it is the lever that makes 1 % reachable at 157 um2 instead of 340 um2. Its
  price is a band that moves with temperature (poly against VCR: the full set fails fp_high at
  85 C by up to 2.3 MHz, fp_low at ff@85C by 0.3 MHz), 0.004 mm2 of area, and the flatness the
  larger VCR costs (2.17 dB tt, 5.09 dB ss).
- Matching does not help the shape rows: flatness and phase at fp stay out at every corner
  in every matched design; the VC-tracked m of attempt 2 reaches 0.33 dB at tt only, at the
  price of phase (13 deg), and it adds its own mismatch to fp (attempt 3c).

## Files

| file | what |
|---|---|
| `vcr1_x8.spice`, `vcr1_x8_params.spice` | VCR x8, 3 x 9.19/0.85 um |
| `vcr1_x32.spice`, `vcr1_x32_params.spice` | VCR x32, 6 x 18.38/0.85 um |
| `vcr1_x32_lowwl.spice`, `vcr1_x32_lowwl_params.spice` | VCR 6 x 16.2/0.85 um (W/L x0.88) |
| `vcr2_m4par.spice`, `vcr2_m4par_params.spice` | XM4/XM4B 2 x 0.6/0.9 um across R2, m = 22/4 |
| `vcr3_x64_rp.spice`, `vcr3_x64_rp_params.spice` | VCR 8 x 23.4/0.9 um + XRP 8 x 45 um |
| `vcr3_x54_rp.spice`, `vcr3_x54_rp_params.spice` | **kept for matching**: VCR 8 x 21.8/0.9 um + XRP 8 x 45 um |
| `vcr3_x64_rp_m4.spice`, `vcr3_x64_rp_m4_params.spice` | 3b + XM4 6 x 1.8/0.9 um across R2, m = 22/4 |

Netlists keep `.subckt apf VDD VSS IN VC OUT`, XM1/XM2 (nfet_01v8_lvt), XM3 as the VCR's first
device (further devices XM3B, XM3C, ...), the XR1_n/XR2_n chains with the shared `apf_ru`, XC1
and the two dummies; additions are XM4..., XRP_n. Only sky130_fd_pr devices are used.
