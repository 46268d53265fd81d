# Quadrature oscillator: hand analysis and measured state

Schematic `blocks/osc/osc.sch`; amplifier `osc_amp.sch`, its bias `osc_bias.sch`; spec `blocks/osc/spec.yaml`.

## 1. Why the quadrature depends only on the two amplifiers' phase difference

Each section gives T = |T| e^{-jθ(f)} with θ going 0 -> 180 deg (θ = 90 deg at fp). The loop is
S1 -> B -> S2 -> G -> S1. Let B be non-inverting with excess phase lag φB, and G inverting with excess
lag φG (beyond its 180 deg). Identical sections with identical loads have the same θ, and the loop
phase is zero where

    -2θ - φB - φG + 180 = 0   ->   θ = 90 - (φB + φG)/2

The phase of Q (S2 out) against I (S1 out) is -θ - φB, so

    Q - I = -90 - (φB - φG)/2

The amplifiers' own lag moves the frequency (θ below 90 deg) but not the quadrature, as long as
B and G lag alike. The first loop (an nfet buffer as B, a three-inverter limiter and buffer as G)
had φB and φG tens of degrees apart: 4-43 deg quadrature error.

## 2. One cell for both: `osc_amp`

A differential pair's differential current is gm (v_INP - v_INN) whatever the tail does, so one
cell driven at INP (B) and at INN (G) gives outputs of opposite sign with the same phase. The cell:

- AC coupling: 0.51 pF MiM (16 x 16 um) into each gate, 0.86 Mohm (xhigh-po 150 um) to VB = 0.63 V; the unused
  input is tied to REF, a divider at the section-output DC (0.41 V), so both gates step alike at
  power-up. A second coupling (1 pF, 1.25 Mohm to the stage-2 common mode) sits before stage 3,
  and a power-on reset holds both couplings at their bias for about 0.35 us: s.10. (Until s.10
  the cell had one 0.2 pF input coupling and no reset.)
- Three resistor-loaded lvt pairs (W 20 um, L 0.15 um, about 7 uA per side, 0.25-0.3 V drop: gain
  15 x drop per stage), a small-swing pair as limiter (about 0.1 V full steering: the tanh that sets
  the amplitude), an nfet follower (21 uA, not 40 as first written) that drives the next section's
  input (about 10 kohm at the top of the band) with ~1.7 kohm. Since s.12 this is a flipped voltage
  follower, and each input passes a replica VCR. Since s.13 an I/Q amplitude detector, shared by
  the two cells through their AGC pins, sets stage 1's gain, and the limiter only backs it up.
- Its own bias (`osc_bias`: resistor-defined reference, VB divider, both bypassed). With one bias
  shared by B and G the tail nodes of the two amplifiers couple through NB and VB: 3.1 deg
  quadrature error at 16 MHz, 0.24 deg with a bias per amplifier (measured, tt, VC 0.9).

## 3. Amplitude and the model

The section's phase moves with its input amplitude where the VCR is near threshold (VC 0.5 V,
1.7 MHz, tt, measured with a sine into one section): 2.4 deg at 30 mV, 4.6 deg at 60 mV, 7.5 deg
at 100 mV. With the VCR replaced by a linear resistor of the same value the shift is gone
(-114.84 deg at 1 mV and at 40 mV, 1.4 MHz), so it is the VCR's. A DC sweep of the device alone
(W 3.25, L 0.9, VC 0.5, channel centred on 0.45 V) shows its conductance rising linearly with
|Vds|: +2.9 % at 10 mV, +11 % at 40 mV. An EKV law alone gives only +0.25 / +4 % (its growth
is quadratic, sinh-like); the rest is the threshold falling with |Vds| (the model's DIBL),
eta = 0.11 V/V fitted by `napto` from a VCR bench (`blocks/apf/bench/vcr.spice`, 1 mV and 30 mV).

The small-signal model therefore predicted the frequency 7.8 % low at VC 0.5 (1.29 vs 1.40 MHz)
and within 3 % at 0.7 and 0.9. The model now settles the oscillation: the limiter (a tanh of the
amplifier's fitted level, 38 mV) compresses the loop gain to one, which sets the amplifier's
output; that waveform, harmonic by harmonic through the section's node transfers, gives the
VCR's swing; the EKV-with-eta law gives its fundamental conductance (-7.7 % Rmos at tt, VC 0.5),
and the loop is solved again until the frequency settles. Model against the transistor
oscillator, worst over VC 0.5-0.9 (9 points): tt 3.7 %, ss 4.0 %, ff 3.7 %; the Verilog-A view
(the same law in `apf.va`, `osc_amp.va` for the amplifiers): 3.7 / 2.7 / 4.3 %.

## 4. State (short benches, VC 0.5 / 0.7 / 0.9, schematic)

The current state is in s.13.5 (the cell with the I/Q amplitude control). With the cell (s.10; the table of the one-coupling cell it replaced is in s.10.4):

| | tt | ss | ff |
|---|---|---|---|
| frequency (MHz) | 1.26 / 8.91 / 15.22 | 0.78 / 7.42 / 14.20 | 1.95 / 10.32 / 16.49 |
| quadrature error (deg, worst) | 0.14 | 0.10 | 0.16 |
| start-up (us, worst) | 1.63 | 5.73 (VC 0.9) | 1.43 |
| amplitude at Q (mV, smallest) | 5.08 | 3.35 | 4.95 |
| supply current (uA, worst) | 430 | 290 | 664 |
| THD of I (%, worst) | 14.2 | 10.6 | 9.7 |
| slave fp / f_osc | 0.71 / 1.24 / 1.60 | 0.58 / 1.19 / 1.57 | 0.83 / 1.31 / 1.62 |
| model frequency error (%, worst) | 4.2 | 4.5 | 3.4 |
| oscillates under local mismatch (3 samples, VC 0.7) | 100 % | 100 % | 100 % |
| slave fp / f_osc at the same frequency, against tt (%, worst; s.9) | 0 | 2.5 | 2.7 |

The text below this table, up to s.9, describes the one-coupling cell.

Not met: the frequency range at ss (14.45 MHz top) and ff (2.12 MHz bottom); start-up at ss, VC 0.5;
THD at tt; start under local mismatch (s.6); master-slave tracking at VC 0.5 (-20 % ss, +21 % ff; at VC 0.7 -4.7 / +5.9 %, at VC 0.9
-1.7 / +1.5 %). The cause of the last is the AC coupling's corner (about 1.7 MHz) near the bottom of
the band: the amplifiers' lead then sets the frequency as much as the sections do, and the two
change differently with corner. A lower corner (Cc 14 um, 1.7 Mohm) moved the bottom 1.40 -> 1.12 MHz
but slowed start-up to 2.6 us and raised THD to 15 %; not kept. Below VC 0.5 the loop oscillates
in a second mode near 45 MHz (the sections at -180 deg each, the amplifiers at -90 deg each), so the
VC range stays 0.5-0.9 V.

## 5. Tracking: what was tried (not kept)

Tracking needs the amplifiers' phase at the oscillation frequency not to move with corner; the
coupling's lead does (it is atan(fc/f), and f at VC 0.5 runs from 0.9 MHz at ss to 2.1 at ff).

- A replica VCR (nvt, gate on VC) as the coupling resistor, so that fc tracks fp: with the gate
  nodes at the amplifier's bias (0.63 V) the replica's channel sits 0.18 V above the section's
  VCR and the ratio moves by e^(0.18/nUt) over VC (fc 0.3 fp at VC 0.5, 0.45 fp at 0.9, gain lost
  at the top); with the bias at 0.45 V the lvt input pair starves (stage gain 12 -> 4.7), and a
  native-device input pair is in strong inversion there (gain 1.5). Not workable at 0.9 V without
  a level shift of VC.
- A pseudo-resistor (nvt, gate on its own bias node: G ohms) with a power-on precharge (a pfet
  tying the gate node to the bias while an RC ramp is low): tracking then passes (3.0 % ss, 4.0 %
  ff at VC 0.5) and f_low reaches 0.96 MHz at tt, but the gate nodes settle only to within 2-4 mV
  after the precharge (the section's own output settles with Rmos C, up to 1 us at VC 0.5), and
  the amplifier's DC gain to its limiter (about 180) turns that into a saturated limiter:
  start-up 8 us (tt) to 29 us (ss). Also found there: the xhigh_po loads of 2.3 um reach a
  second, non-physical operating point (22 V at D3) through the model's voltage coefficient;
  long high_po loads do not.

## 6. Local mismatch: the amplifier saturates on its own offset

Operating point of the oscillator at VC 0.7, tt_mm (the kit's local mismatch), four samples:
the amplifier's stage outputs (B, differential) are 5-37 mV after stage 1, 7-130 mV after stage
2, 24-200 mV after stage 3 and 25-93 mV at the limiter, i.e. the limiter sits at its rail in
three of four samples. A transient from the supply ramp with `setseed 1..6; mc_source` at
VC 0.7 (12 us) shows no oscillation in any of the six. The cause is the DC gain from the
amplifier's input to its limiter, about 180 (stages 3.9, 3.9 and the cross-coupled 12), against
a limiter range of about 30 mV: an input-referred offset above about 0.2 mV saturates it, and
the W 20 / L 0.15 pairs and their poly loads give several mV. The schematic benches have no
mismatch and do not show it; that cell was therefore not a signed-off design. The committed cell
with a second coupling (s.10) starts in every mismatch sample.

What this leaves for the next design step: the amplifier's DC gain from its input to the
limiter is about 180, so a 1 mV input offset (the pair's mismatch is of that order) already
moves the limiter; an offset-tolerant amplifier (AC coupling between stages, or a slow DC
servo around the first two) is needed before the coupling can be slowed, and then the
pseudo-resistor coupling above gives the tracking.

## 7. An offset-tolerant amplifier: what was built and measured (session of 2026-12-16, not kept)

Aim: make the loop start under local mismatch (s.6) and, with coupling corners far below the
band, remove the coupling lead that breaks tracking at VC 0.5 (s.5). The candidate replaced
`osc_amp` by a chain with a coupling capacitor before every stage, so that an offset is amplified
by one stage only. It was simulated in the oscillator with the signed-off apf cells and run
through `napto check --block osc`; it is **not** in the repository's schematic, because its
spec table is not better than the committed cell's (below), and two of its failures are
structural. The netlist is listed at the end of this section so that the next step can start
from it.

### 7.1 The candidate

- Three lvt pairs W 8 / L 0.15 (tails W 4 / L 1, m = 3, about 15 uA each), loads xhigh-po
  L 5 / 5 / 1.8 um (the third pair is the limiter), nfet follower W 20 into the next section.
- Every gate (G1A ... G3B) behind a 10 x 10 um MiM and biased at VB by `osc_gbias`: a pfet
  switch (gate on a power-on signal P) ties it to VB for the first ~0.3 us, then two
  back-to-back pfets with Vgs = 0 (W 0.42 / L 0.5) hold it. `osc_por`: 150 um xhigh-po into a
  15 x 15 um MiM, squared by two lvt inverters.
- VB raised from 0.63 to 0.71 V: with W 8 pairs the tail node sits at 0.03-0.08 V at ss
  otherwise (tail in triode, stage gain halved).
- Pseudo-resistor, measured (DC sweep, 0.7 V, W 0.42 / L 0.5, two in anti-parallel):

  | | tt | ss | ff |
  |---|---|---|---|
  | 27 C | 5.2 GOhm | 168 GOhm | 0.18 GOhm |
  | 85 C | 0.15 GOhm | 2.8 GOhm | 10 MOhm |

  With 0.21 pF on the gate the coupling corner is 0.15 Hz (ss) to 4.2 kHz (ff), 64 kHz at ff
  85 C. W 1 / L 0.35 is 20x leakier and gave +14 deg of lead at 1 MHz at ff: not used. Because
  these values rival ngspice's default gmin (1e-12 S per junction) at ss, the candidate's
  benches ran with `.option gmin=1e-15`; with the default the DC operating point put the ss
  gates 45 mV above VB.

### 7.2 What it achieved

`napto check --block osc --corners tt,ss,ff --short` (loads L 4.33 / 4.33 / 2.6 um, the first
integrated version):

| row | tt | ss | ff | committed cell (s.4) |
|---|---|---|---|---|
| f_low (MHz) | 1.076 | 0.477 | 1.852 | fails at ff (2.12) |
| f_high (MHz) | 17.04 | 16.40 | 18.60 | fails at ss (14.45) |
| quadrature (deg) | 1.23 | 1.74 | 0.46 | 0.10-0.16 |
| start-up (us) | 1.82 | 1.48 | 1.76 | fails at ss (3.6) |
| amplitude at Q (mV) | 15.1 | 3.5 | 14.6 | >= 3.2 |
| idd (uA) | 455 | 287 | **711** | 664 at ff |
| THD (%) | **16.0** | **12.0** | 8.9 | fails at tt (12.2) |
| tracking (%) | 0 | **14.6** | **6.3** | 20 / 21 |
| model (%) | **10.1** | **29.2** | **8.0** | <= 3.7 |
| mismatch (share that start) | 100 | 100 | 100 | 0 / 0 / 0 |

In a separate run of 5 seeded `<corner>_mm` samples per corner at VC 0.7, all 15 started
(0.8-1.8 deg quadrature error, start-up 0.7-1.1 us). The committed cell starts in none. So the
coupling-per-stage idea does what it was meant to do for mismatch.

### 7.3 Why it was not kept

1. **Memory of the Hz corners.** A coupling corner of 0.15 Hz at ss means that anything that
   moves after the precharge is released is, for the chain, a DC signal. The section outputs are
   still settling after the release (about 20 mV at ss, VC 0.5, from 0.4 us to 2 us). That drift
   reaches the first gates, and each stage passes it on with its gain of about 4. At the end of
   a 12 us transient at ss, VC 0.5, the G amplifier's gates held 10, 37 and 147 mV of
   differential error (stages 1, 2, 3). In that state the transient gain of G was 1.9 instead of
   10, so the loop decayed (9 mV at 1-2 us, 2 uV at 5-6 us) where its small-signal analysis at the
   operating point says it should grow (loop gain 2.4 at 0.445 MHz).
   - Whether VC 0.5 starts therefore depends on how the release happens to fall. The same
     netlist started at tt in one run (1.97 us) and did not in another; the only difference
     was the time grid, which follows the model's predicted frequency.
   - Releasing stage 1 later (0.75 us) than stages 2 and 3 made ss VC 0.5 start, but it then
     started in the parasitic mode below, at 45.2 MHz.
   - A charge-injection kick at one input gate (a pfet, W 1 / L 0.5, gate on P) did not help.
2. **A parasitic mode near 45-60 MHz.** The faster amplifier (11-14 deg of lag at 10.5 MHz, 17-22 deg at 20 MHz) leaves the loop gain above one where each
   amplifier lags 90 deg. The model's loop crossing reports it:
   - tt VC 0.5: 60.7 MHz, loop gain 1.58;
   - ss VC 0.5: 44.9 MHz, loop gain 1.62;
   - none at VC 0.9.

   The transient at ss with the late release oscillated there. The follower's pole is the
   amplifier's main lag (it drives the section's 1.4 pF input: 14 of 21 deg at 20 MHz). Moving
   it to 40 MHz would kill the mode, but it would also cost f_high at ss (16.4 MHz, 1.4 MHz of
   margin).
3. **A slow mode from the six coupling corners.** At tt the model also found a crossing near
   277 Hz with loop gain 1.06-1.08. At DC the loop is negative (the sections are non-inverting,
   G inverts), and three high-pass corners per amplifier can supply the 180 deg. Corners that
   are staggered, or fewer of them, would be needed.
4. **THD has a floor with any tanh limiter.** A tanh describing function gives THD <= 10 % only
   for an excess loop gain of at most about 1.4 (computed: excess 1.23 -> 6.7 %, 1.48 -> 12.2 %,
   1.79 -> 17.3 %). The loop gain at the oscillation frequency varies too much for that:
   - at ss it falls by 1.78x from 1 to 20 MHz. The amplifier accounts for 9 % of the fall; the
     section's own droop (`gain_flatness`, 3.2 dB at ss in the apf datasheet) for most of the
     rest;
   - the top of the band needs an excess of at least 1.2 to start at ss, so the bottom of the
     band runs at about 2.
   - So the THD row needs amplitude control, not a softer limiter. Three AGC forms were tried
     at 0.9 V, each with a full-wave peak detector on the limiter outputs compared with a
     replica at rest:
     - a steal of stage 1's tail current: its DC step travels down the coupled chain as in
       (1);
     - a pfet shunt across stage 1's loads: its gate could not go below ~0.37 V, because the
       comparator's tail sits there, so Vsg stayed under |Vtp|;
     - with more range, the shunt was already on at rest at ff, and the loop did not start.

     Where the AGC did regulate (tt, ss), THD fell to 3-10 %.

### 7.4 What the next step needs

- Coupling corners of tens of kHz, not Hz, so that post-release drift decays within a few us.
  - A bias-controlled pseudo-resistor would do it: a replica sets its Vgs for ~20-50 MOhm over
    corners.
  - 30 kHz gives 1.7-3.8 deg of lead per corner over 0.45-1 MHz, where the Hz corners give
    about 0.1 deg. Whether tracking still holds at that lead has to be measured.
  - Or fewer corners: one input coupling plus DC-coupled stages of gain <= 3.
- A roll-off placed between 30 and 40 MHz without lag at 15 MHz. In practice that means the
  follower and the section's input capacitance made a second-order pole pair, not a
  first-order one.
- Amplitude control whose control node has headroom at 0.9 V, for example a native-device
  comparator driving the tail of a DC-isolated last stage.

Candidate netlist (sizes as in 7.2 except loads L 5 / 5 / 1.8 um; `osc_bias` as committed with
RV1 L 8.4 / RV2 L 31.6 um):

```
.subckt osc_amp VDD VSS INP INN OUT REF
XBIAS VDD VSS NB VB osc_bias
XPOR  VDD VSS P osc_por
XRM1 REF VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=24
XRM2 VSS REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=20
XCM  REF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1A INP G1A sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1B INN G1B sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2A D1A G2A sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2B D1B G2B sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3A D2A G3A sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3B D2B G3B sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XG1A VDD G1A VB P osc_gbias   (likewise XG1B, XG2A, XG2B, XG3A, XG3B)
XRL1A D1A VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=5      (RL1B, RL2A, RL2B alike)
XRL3A D3A VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=1.8    (RL3B alike)
XM1A D1A G1A T1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15  (M1B on G1B/D1B; stages 2, 3 alike)
XMT1 T1 NB VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=3 (MT2, MT3 alike)
XMF  VDD D3B OUT VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15
XMFS OUT NB VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4
.ends
.subckt osc_gbias VDD G VB P
XSW  G P VB VDD  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XPR1 VB G G VDD  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
XPR2 G VB VB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5
.ends
.subckt osc_por VDD VSS P
XRPOR PR VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=150
XCPOR PR VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XM1P PN PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM1N PN PR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XM2P P PN VDD VDD  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM2N P PN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
.ends
```

Also measured on the committed cell this session: widening its follower (W 10 -> 20 um) moves
f_high at ss by only 14.45 -> 14.48 MHz, so that cell's lag at 15 MHz is in its stages, not in
the follower.

The committed cell has parasitic crossings in the model as well. At VC 0.5 the model's loop
crossing finds:

| corner | frequency (MHz) | loop gain | main mode's loop gain |
|---|---|---|---|
| tt | 43.4 | 2.31 | 3.10 |
| ss | 34.1 | 2.14 | 2.08 |
| ff | 56.1 | 1.34 | 2.15 |

The transient benches step at 1/(100 f) and would not resolve a mode at 34-56 MHz near VC 0.5,
so the start-up bench at VC 0.5 was run again with a 0.5 ns step at tt, ss and ff. It gives the
same result as the coarse step:

| corner | frequency (MHz) | amplitude (mV) | start-up (us) | THD (%) |
|---|---|---|---|---|
| tt | 1.402 | 6.9 | 1.64 | 12.1 |
| ss | 0.896 | 5.0 | 3.60 | 6.4 |
| ff | 2.118 | 6.4 | 1.57 | 8.3 |

The hard limiter lets the mode that saturates first win. The fine-step run takes 115-175 s per
deck against about 10 s, so the CI benches keep the coarse step. Any new amplifier with less
excess phase must be checked this way, as 7.3 (2) shows.

## 8. Second session of 2026-12-16: three amplifier directions, measured, none kept

All figures below come from transients of the whole oscillator: the signed-off apf cells, the
`blocks/osc/bench/tb_osc.spice` fixture, and a supply ramp as the only kick. VC was 0.5 / 0.7 /
0.9 V at tt, ss and ff. The slave's fp comes from the apf AC bench at the same VC, and tracking
is computed as the `tracking` row does. The committed design is unchanged.

### 8.1 A DC-coupled amplifier on a native input pair (no coupling capacitor)

Aim: remove the coupling corner, which breaks tracking, and keep the DC gain in front of the
limiter low, which the mismatch row needs. The section output's DC (about 0.40 V) is too low
for an lvt pair, so the first stage used `nfet_03v3_nvt`. The reference for INN was built from
replicas: X from two lvt diodes (M1's body on its source, as in the section), mixed 6 : 1 with a
replica of the follower's level, as the section's output is (6 X + IN) / 7.

Device facts found on the way (tt / ss / ff, 10 uA, gate at 0.45 V):

- nvt W 20 / L 0.5: the source sits **above** the gate (0.53 / 0.56 / 0.61 V), and gds is 25 uS
  at Vds 0.19 V. This leaves no headroom for a load.
- nvt L 0.9: source 0.33 / 0.36 / 0.38 V with the gate at 0.41 V; gm/Id 21 /V; gds 7.8 uS. This is
  usable.
- The replica X (lvt W 20 / L 0.35 diode pair) lands within 1-3 mV of the section's X when it is
  loaded by 0.25 uA. With M1's body on VSS it lands 80 mV low.
- Narrow nvt replicas do not track the section's VCR over corners. For the same VC, the ratio of
  R(W) to the W 3.25 device, scaled by width, was:

  | replica width | VC | tt | ss | ff |
  |---|---|---|---|---|
  | W 0.65 | 0.5 | 0.87 | 0.58 | 1.15 |
  | W 1 | 0.5 | 0.98 | 0.86 | 1.08 |

  Only W 3.25 in series tracks exactly.

Result: **not enough gain-bandwidth at 0.9 V.**

- Two stages plus a follower (about 90 uA) gave 4.4 (13 dB) at 1 MHz, with 21-27 deg of lag at
  15 MHz.
- Three stages (nvt pair, limiter, lvt gain stage, follower) gave 4.7 / 6.2 / 7.4 (ss / tt / ff) at
  1 MHz, with 24-27 deg of lag at 15 MHz.
- The loop needs about 10 at 15 MHz at ss, with at most about 23 deg of lag.

Offsets were also measured. Twelve tt_mm samples of the nvt stage (W 20 / L 0.9, xhigh W 0.35
loads) gave sigma of about 17 mV at its differential output, about 4 mV referred to its input.
So even a gain of 4 ahead of the limiter uses much of a tanh's range.

### 8.2 A VC-tracked input coupling: replica VCRs as the bias resistor

Aim: make the coupling corner a fixed fraction of fp, so that its lead does not move with corner.

Changes to the committed chain:

- Stage 1 became an nvt pair (W 20 / L 0.9) with its gates at the replica X.
- Each gate is biased by 16 nvt devices in series (W 3.25 / L 0.9, gates on VC, the section's own
  VCR device) to that X. The channel then sits where the section's VCR sits, so the ratio of
  corner to fp is set by capacitance alone: fc / fp = Cx / (16 (Cc + Cg)).
- The amplifier gains a VC pin.

Measured, with Cc = 28 x 28 um (1.57 pF, fc/fp about 0.06):

| | tt | ss | ff |
|---|---|---|---|
| f at VC 0.5 / 0.7 / 0.9 (MHz) | 1.00 / 8.97 / 15.68 | 0.53 / 7.47 / 14.87 | 1.74 / 10.45 / 16.86 |
| tracking at VC 0.5 / 0.7 / 0.9 (%) | 0 | -3.7 / -4.4 / -3.1 | +5.7 / +5.1 / +2.3 |
| start-up, worst (us) | 4.5 (VC 0.5) | 14.1 (VC 0.5, a 25 us run) | 1.1 |
| THD of I, worst (%) | 14.4 | 12.0 | 11.7 |

What the table shows:

- Tracking at VC 0.5 went from -20 / +21 % (committed) to -3.7 / +5.7 %, and f_low passes at ff (1.74 MHz).
- At VC 0.7 the residual (about ±5 %, as in the committed cell) does not move when fc is halved.
  It comes from the amplifiers' lag, which differs between ss and ff at 7-10 MHz, not from the
  coupling.
- Start-up at VC 0.5 got slower. The coupling's time constant is now about one period, and the
  drift of the sections after power-up (their Y nodes settle through Rmos C) still passes through
  the chain's DC gain of about 180.
- With Cc = 20 x 20 um (fc/fp about 0.12), f_high at ss reached 15.5 MHz, but the loop there barely
  started (0.5 mV after 9 us), because the coupling attenuates at VC 0.9.
- Mismatch is untouched: the chain's DC gain after the coupling is the committed one.

Not kept: it trades two rows (f_low; most of the tracking) for a slower start-up and a higher THD,
and it adds 64 devices.

Also found in this variant: with the xhigh_po loads of L 2.33 / 2.4 um, the transient's initial
operating point (VDD = 0 at t = 0) converged to a non-physical solution, 627 V on a stage-3 load,
which §5 had also met. The oscillator then never started at tt, VC 0.9. Two things cure it, each
on its own: starting the transient from rest (`uic`), or using xhigh_po_0p69 loads (L 5.4 /
5.0 um) in their place. The committed netlist's initial operating point was checked at all nine
corner and VC points: every node is at 0 V, so the committed benches are not affected.

### 8.3 A power-on kick

An RC ramp squared by two inverters, coupled into S1's input through 50 or 130 fF (a step of
25-70 mV), left start-up at ss, VC 0.5 unchanged at 3.60 us. It also raised the quadrature error
to 0.8 deg. That start-up is limited by the recovery of the saturated chain, not by growth from a
small amplitude. Not kept.

### 8.4 What this leaves

The three directions agree on one point: the loop needs about 10 of gain at 15 MHz (ss) with
little lag. It also needs a DC gain ahead of the limiter of no more than about 4, and a coupling
whose time constant follows the period. At 0.9 V and about 100 uA per amplifier, the committed
lvt chain meets the first need and fails the other two. A native input stage meets the last two
and loses the first.

The next step is therefore not a topology change inside one amplifier. It is one of these:

- a per-stage coupling with the replica-VCR corner at a node of low source impedance, for
  example after a source follower per stage (current);
- more current in the amplifiers, which the supply row has no room for at ff (the two sections
  take 479 of the 700 uA).

## 9. Third session of 2026-12-16: what the tracking row measures, and a locked-master row

### 9.1 The tracking error at one VC is the amplifiers' phase times the frequency spread

A small-signal loop-gain bench (`blocks/osc/bench/loopgain.spice`, `make -C blocks/osc loopgain
CORNER=ss VC=0.7`) breaks the loop at S1's input: 1 kH closes it at DC and 1 F injects, and G's
output is loaded by a third section, as S1 loads it. At the loop's 0-degree crossing it gives the
frequency, the loop gain and the phase of each element. Committed cell, VC 0.7:

| | tt | ss | ff |
|---|---|---|---|
| crossing (MHz) | 8.64 | 7.32 | 10.27 |
| loop gain | 2.65 | 1.91 | 1.83 |
| B's phase (deg, coupling lead included) | -14.8 | -12.7 | -15.8 |
| G's excess phase (deg) | -16.1 | -14.3 | -16.8 |
| each section (deg) | -74.6 | -76.6 | -73.7 |
| slave fp / crossing | 1.282 | 1.204 (-6.0 %) | 1.321 (+3.0 %) |

The amplifiers are about equally fast at every corner. Their loads, coupling network and bias
resistor are poly and MiM, which the MOS corners do not move. Their lag in degrees therefore
follows the frequency, and at one VC the frequency differs by corner (7.3 / 8.6 / 10.3 MHz). At
ss the amplifiers lag 4 deg less, so the sections must lag more, and the loop runs closer to fp.
At VC 0.5 the coupling's lead is 21 / 33 / 12 deg (tt / ss / ff), and the same mechanism gives
the -20 / +21 % of the row.

Two other causes were measured and are smaller:

- **Input DC of the sections.** The master's sections are driven at the follower's level (0.22 /
  0.25 / 0.31 V at ss / tt / ff); the slave bench drives at VDD / 2. The current that R1 + R2 then
  draw from X raises fp, at VC 0.7, by 3.7 / 1.5 / 0.56 % against the slave. Of the tracking
  error this is -2.2 % at ss and +0.9 % at ff.
- **Amplitude.** With the limiter's loads at L 3.6 um instead of 2.4 um, the amplitude doubles.
  The tracking moved by at most 0.6 point (VC 0.7: -4.9 / +6.4 %; VC 0.9: -1.1 / +1.1 %). THD
  rose to 15-21 %.

### 9.2 At one frequency the committed loop tracks within 2.7 %

Nine VC points per corner (tran, `tb_osc`), the ratio r = fp_slave / f_osc interpolated at each
tt frequency:

| tt frequency (MHz) | 1.40 | 2.76 | 4.73 | 6.95 | 9.10 | 11.03 | 12.71 | 14.18 | 15.47 |
|---|---|---|---|---|---|---|---|---|---|
| ss against tt (%) | +0.3 | +0.8 | +1.5 | +1.9 | +2.2 | +2.3 | +2.3 | +2.3 | (above ss's range) |
| ff against tt (%) | (below ff's range) | +2.3 | +1.9 | +1.1 | +0.3 | -0.4 | -1.2 | -2.0 | -2.7 |
| at the same VC, ss (%) | -20.3 | -12.7 | -8.6 | -6.3 | -4.7 | -3.6 | -2.9 | -2.2 | -1.7 |
| at the same VC, ff (%) | +21.3 | +13.8 | +10.2 | +7.7 | +5.9 | +4.6 | +3.3 | +2.4 | +1.6 |

(The last two rows are listed by VC 0.5 ... 0.9, that is by the tt frequencies above them.)

A master in a master-slave scheme is locked to a reference frequency; that is the counter-based
lock of the next release. VC then settles, corner by corner, wherever the oscillator runs at that
frequency, and what the slave needs is that fp_slave / f_osc there does not move with corner. That
is the second comparison, and the committed loop meets it within 2.7 %. The first comparison
(the spec's `tracking` row) is what an unlocked master gives, with VC from a DAC.

The spec therefore gains a row, `tracking_locked`. Its limit is the same 5 %, and its reason is
written beside it. The `tracking` row stays as it was and still fails. The short benches now run
six VC points (0.5, 0.55, 0.6, 0.7, 0.8, 0.9), because the interpolation needs them. With three
points the ss figure at 1.4 MHz came out at -10 % (a wrong figure); with six it is within 0.5
point of the nine-point result.

The extra points also show a worse THD at tt: 13.2 % at VC 0.55 (12.1 % at VC 0.5, 9.9 % at 0.9).

`napto check --block osc --corners tt,ss,ff --short` (124 s): `tracking_locked` 0 / 2.37 / 2.63 %,
pass; `tracking` 0 / 20.45 / 21.24 %, fail. The other rows are as in s.4, except THD at tt, 13.19 %.

### 9.3 Amplifier experiments of this session (none kept)

| variant | what it did | why not kept |
|---|---|---|
| Follower with its body on its source (lvt W 40, in its own p-well) | loop gain +2.4 dB at ss VC 0.9 (1.44 -> 1.90); start-up at ss 3.6 -> 2.3 us; output DC 0.34 V | THD 12.2 -> 14.9 % at tt; tracking unchanged (ff VC 0.7 +6.5 %) |
| Source degeneration in stage 2 (split tails, 10 kOhm with 0.8 pF across: a zero near 20 MHz) | B's lag at VC 0.7 -14.7 -> -5.8 deg; small-signal crossing at ss VC 0.9 14.1 -> 16.9 MHz; small-signal tracking at VC 0.7 -4.4 / +2.1 % | loop gain -9 dB (below 1 at every point). The 40-60 MHz mode then has more gain than the main one (tt VC 0.5: 1.52 against 0.95). A larger stage-2 load to win the gain back pushes stage 3's tail out of saturation at ss |
| DC-coupled chain: nvt pair (W 20 / L 0.9) at the section's DC, two lvt pairs, lvt follower; no coupling capacitor | start-up 0.1-1.2 us at every corner; f_low at ff 1.83 MHz; tracking at VC 0.5 +4.9 / +2.2 %; 7 of 9 mismatch samples start | quadrature 5-8 deg; THD 20-44 %; idd 771 uA at ff; tracking at VC 0.7 / 0.9 still about 6 % |
| pfet-input DC-coupled chain (pfet_01v8_lvt, which has L >= 0.35 um) | - | gm/Id only 14-18 /V at 10 uA (22 for nfet lvt). With the gates at 0.45 V the sources sit at 0.80 / 0.88 V (tt / ss), leaving 0.02-0.1 V for the tail even with the well forward-biased to 0.55 V |

The DC-coupled chain shows a bound that applies to any DC-coupled amplifier here. Its output
offset is the input offset times the total gain, and the total gain must be about 1 / 0.145 = 7-10.
The output swing is about 35 mV at the section's input (5 mV at Q). So an input offset of
3-4 mV (sigma of an nvt or lvt pair of this size) takes the whole swing. The loop's own DC
feedback does not rescue it: through the two sections (DC gain +1/7 each) and G's inversion it
is negative, but its gain is only (A / 7)^2, about 2. Offset tolerance at this amplitude
therefore needs the coupling, as s.6-8 found.

Also noticed: in the DC-coupled chain with xhigh_po_0p35 loads of L 2.6-3.6 um, the DC operating
point of the closed loop again converged to a non-physical solution (17 V on a stage-2 load,
ss). xhigh_po_0p69 loads of the same resistance cured it, as in s.8.2.

## 10. Fourth session of 2026-12-16: a second coupling before stage 3, kept

The committed `osc_amp` now has two couplings instead of one, and a power-on reset. This is the
first design in which the loop starts under the kit's local mismatch: 30 of 30 seeded samples at
VC 0.7 (10 each at tt_mm, ss_mm, ff_mm) and 15 of 15 at VC 0.5. The old cell started in none.

### 10.1 What changed in `osc_amp.sch`

- **Second coupling, stage 2 to stage 3.** The cell has two couplings:
  - at the input: MiM 16 x 16 um (0.51 pF, was 10 x 10) with 150 um of xhigh-po to VB;
  - before stage 3: MiM 22 x 22 um (CC3A/B), with 220 um of xhigh-po (RG3A/B) to CM2.
  CM2 is the stage-2 drains' common mode: 140 um of xhigh-po from each drain (RCMA/B). The
  third pair's gates therefore sit at the DC the old direct connection gave them, and no common-
  mode step is left to settle at power-up. Only the differential DC is blocked.
  - A stage's offset now passes through at most stages 1-2 (gain about 13) before a coupling
    blocks it. Stage 3 and the limiter follow, with a gain of about 2.4.
  - In the old cell, every offset passed the whole chain up to the limiter (DC gain about 180,
    s.6).
- **Power-on reset.** CPOR (MiM 16 x 16 um) from VDD to P, and RPOR (175 um of xhigh-po) from
  P to VSS. P follows the supply ramp and decays with about 0.5 us. While P is high, three
  `nfet_03v3_nvt` switches (W 1 / L 0.5) hold the couplings at their bias: GA and GB at VB,
  and G3A to G3B.
  - The switch's conductance equals the 0.86 Mohm bias resistor's when P is near 0.45 V. At rest
    P is 0 V and Vgs is -0.63 V, so the switch is far off. P draws no DC current.
  - Measured: the input gate follows its input from 0.34 us (tt, ss) or 0.37 us (ff) after the
    ramp. The amplifier's large-signal bench measures this as `tpor`.
  - On a slow supply ramp P never rises. The loop then starts as without the reset: slower, but
    it starts. The committed cell with the reset removed started at every short VC point, and in
    6 of 6 mismatch samples. Its start-up was 3.04 / 5.67 / 1.94 us (tt / ss / ff), against
    1.63 / 5.73 / 1.43 us with the reset.

### 10.2 Why one coupling per stage does not work: the slow mode

Every coupling is a high-pass corner inside the loop.
- At low frequency each section is +1/3 with 0 deg, and G inverts, so the loop needs +180 deg
  of lead from the corners to oscillate there.
- With n equal corners, that lead is reached where each gives 180/n deg.
  - n = 8 (a coupling before each of stages 2, 3 and the limiter): the loop gain there is still
    K cos^8(22.5 deg) = 0.53 K. The loop-gain bench found a crossing at 347 kHz with loop
    gain 2.11 (tt, VC 0.7). The transient showed it as a relaxation with a 2.5 us period, which
    pinned the limiters in turn.
  - n = 4 (two couplings per amplifier): with corners a and b the lead reaches 180 deg at
    sqrt(ab), where the loop gain is K ab / (a + b)^2, at most K/4. Two couplings per
    amplifier are therefore the most the loop can carry.
- The committed corners give these low-frequency crossings (loop gain, VC 0.5 / 0.7 / 0.9):

  | corner | loop gain |
  |---|---|
  | tt | 0.34 / 0.61 / 0.64 |
  | ss | 0.17 / 0.48 / 0.50 |
  | ff | 0.30 / 0.40 / 0.42 |

  All crossings are near 100-150 kHz. The gain margin is thin at the top of the band (1.6 at
  tt), so the slow mode is lightly damped. It shows as a slow wobble of the amplitude after
  start-up, and at ss as the slow start (10.4).

### 10.3 Variants measured (short benches, VC 0.5 / 0.7 / 0.9, 2 mismatch samples per corner)

| variant | input coupling | 2nd coupling, RG3 | reset | start-up tt / ss / ff (us) | f_low ff (MHz) | mismatch |
|---|---|---|---|---|---|---|
| old cell | 10 um, 150 um | none | no | 1.64 / 3.60 / 1.58 | 2.12 | 0 / 9 |
| q2 | 10 um | 370 um | no | 2.99 / 5.49 / 2.22 | 2.147 | 6 / 6 |
| q1 | 16 um | 370 um | no | 2.73 / 5.49 / 2.26 | 1.921 | 9 / 9 |
| r1 | 16 um | 370 um | yes | 2.85 / 6.99 / 1.45 | 1.920 | 6 / 6 |
| r2 | 16 um | 150 um | yes | 1.60 / 5.35 / 1.42 | 1.988 | 6 / 6 |
| **r7 (committed)** | 16 um | 220 um | yes | 1.63 / 5.73 / 1.43 | 1.953 | 6 / 6 |
| r9 | 16 um | 220 um | yes, RPOR 350 um | 1.68 / 2.64 / 4.97 | 1.953 | 6 / 6 |

- A lower input corner moves the bottom of the band down: less lead at 2 MHz.
- A shorter second coupling settles the slow mode sooner, but it adds lead.
- Without the reset, the input gates start at the section output's DC (0.41 V) instead of
  VB (0.63 V). Stage 1 then starves while they settle (about 2 us at 0.51 pF).
- r5 (r1 without the G3A-G3B switch) started in only 3 of 6 mismatch samples.
- r9 held the reset for twice as long. It started faster at ss, but at tt, VC 0.5 it
  oscillated in the parasitic mode at 39 MHz (10.5), so it was not kept.
- A fourth switch (GA to GB) with MS3 and it widened to W 4 um started ss at VC 0.9 in 1.69 us
  (from 5.73). But ff at VC 0.5 went from 1.43 to 3.54 us, and ss at VC 0.5 stayed at 5.3 us, so
  it was not kept. In both slow cases the oscillation is there within one or two periods; what
  is slow is its amplitude. At ss, VC 0.5 it holds 87-92 % of its final value for 4 us; at ff it
  sits at 8.3-9.5 mV, then jumps to 13.5 mV at 3.6 us. The row's criterion (every later cycle
  above 90 %) counts that settling: the second coupling's DC state moves the limiter off centre
  for a few of its 1.6 us time constants.
- Gate bias for the second coupling from VB (0.63 V) instead of CM2 starved stages 2 and 3
  (tail at 0.08 V at ss). The amplifier's gain fell from 10.0 to 5.9 at ss, and the loop did
  not start at ss.

### 10.4 `napto check --block osc --corners tt,ss,ff --short` (151 s), against the old cell

| row | tt | ss | ff | result | old cell |
|---|---|---|---|---|---|
| f_low (MHz) | 1.258 | 0.783 | **1.952** | pass | fail (ff 2.117) |
| f_high (MHz) | 15.22 | **14.20** | 16.49 | fail | fail (ss 14.45) |
| quadrature (deg) | 0.14 | 0.10 | 0.16 | pass | pass |
| start-up (us) | 1.63 | **5.73** | 1.43 | fail | fail (ss 3.60) |
| amplitude at Q (mV) | 5.08 | 3.35 | 4.95 | pass | pass |
| idd (uA) | 430 | 290 | 664 | pass | pass |
| THD (%) | **14.2** | **10.6** | 9.7 | fail | fail (tt 13.2; ss 9.5) |
| tracking (%) | 0 | **18.3** | **18.0** | fail | fail (20.4 / 21.2) |
| tracking_locked (%) | 0 | 2.55 | 2.65 | pass | pass |
| model (%) | 4.23 | 4.48 | 3.42 | pass | pass (3.95) |
| mismatch (%) | 100 | 100 | 100 | **pass** | fail (0 / 0 / 0) |

`napto agree --corners tt,ss,ff --short`, oscillator, worst error of the model and of the
Verilog-A view: tt 4.22 / 3.95 %, ss 4.48 / 2.95 %, ff 3.43 / 4.32 %.
- The Verilog-A amplifier has the second coupling (t3, fitted, about 1.6 us) and the reset
  (tpor, measured).
- Without the reset in the view, the Verilog-A loop did not start within the record at
  VC 0.6-0.9: the slow mode pinned its tanh.
- With the extracted sections (`napto agree --view pex`, full VC grid) the worst errors are tt
  4.47 %, ss 4.39 % and ff 4.97 %; the old cell had 4.42 / 3.83 / 4.89 %. ff is 0.03 point from
  the limit.
- Two changes to the tool were needed for that run:
  - At ss, VC 0.9 with the extracted sections, the oscillator starts at 6.0 us, so the agreement's
    record before the counted cycles went from 6 to 10 us (`napto/osc_agree.py`).
  - At that point the model picked the wrong one of two loop crossings, 42 MHz instead of
    13.3 MHz. Both sat equally far from the sections' fp (24.5 MHz) in log f, and "nearest fp"
    was the rule. The rule now takes the crossing where the amplifier's own phase is smallest:
    about -15 deg in the main mode, against about -90 deg at a parasitic crossing above the band,
    or a large lead at a coupling-corner crossing (`loop_crossing`, with a test).

What got worse, and why:
- **Start-up at ss.** At ss the slow mode rings for several microseconds (the differential
  output of B's limiter swings between -35 and +51 mV, with a period of about 5 us), and the main mode grows only
  when both limiters pass near balance.
  - The driver is the input step at power-up. Between INP (the section output, settling with
    the loop's own DC) and INN (REF), the step differs by 5-10 mV.
  - Stages 1-2 amplify that by 13. The second coupling then holds it for its time constant.
  - The old cell had no second time constant. Its chain went straight to the limiter, and it
    started in 3.6 us.
- **THD.** It rose by about 1 point at tt and ss. The amplitude is larger (Q 5.1 mV against
  5.0 mV at VC 0.9, 7.3 against 6.9 mV at VC 0.5), and the stage-1 gain rose (3.05 -> 3.39) with
  the larger input capacitor.
- **f_high at ss.** It fell by 0.25 MHz (14.45 -> 14.20). The cause was not isolated.

### 10.5 Left as found: the parasitic mode and the full corner set

- The loop-gain bench reports crossings where the sections sit near -180 deg each and the
  amplifiers near -90 deg each:
  - at VC 0.5, 38.9 / 30.9 / 49 MHz (tt / ss / ff), with loop gain 2.26 / 1.85 / 1.42;
  - in the old cell, 39.8 / 30.9 / 50.1 MHz with 2.13 / 1.78 / 1.33.
  Both cells rely on the main mode saturating the limiters first.
- r9 shows that this depends on how the loop starts. The full corner set shows it too:
  - at sf, VC 0.5 the new cell runs at 49 MHz (the old one at 3.38 MHz);
  - at fs, VC 0.5 both run at 28 MHz, and both fail to start at fs, VC 0.9;
  - at -40 C both fail at VC 0.9.
- The reset makes the start quiet, and that matters here.
  - The committed cell with the reset removed runs at sf, VC 0.5 in the main mode (3.21 MHz).
    So does a cell that keeps only the G3A-G3B switch, but that one starts in 4-5 us at tt, ss
    and ff.
  - Without the reset, the input step at power-up seeds the main mode. With it, both modes
    start from a small seed, and the parasitic one, with 15 times more cycles per
    microsecond, can grow first.
- Killing this mode needs the amplifier's gain at 30-50 MHz below about 6 while it keeps about
  9 at 15 MHz. A dominant pole near 20 MHz would do that, but at the cost of f_high (s.7.3
  (2), s.9.3). That is the next design question for this block, with THD.

## 11. Fifth session of 2026-12-16: f_high, the parasitic mode and THD, measured

The experiments below were run on the cell of s.10; s.12 keeps two of them. They use the short transient set (VC 0.5 / 0.7 /
0.9, sometimes 0.55, at tt / ss / ff, 2 mismatch samples per corner at VC 0.7) and the
loop-gain bench of s.9.1.

### 11.1 Where the amplifier's lag at the top of the band sits

At ss, VC 0.9, the loop's small-signal crossing is at 13.86 MHz. Each section lags 58 deg and each
amplifier about 30 deg. Stage by stage, in B at 14 MHz (phase against the stage's input):

| input coupling | stage 1 | stage 2 | 2nd coupling | stage 3 | limiter | follower into the section |
|---|---|---|---|---|---|---|
| +0.5 | -7.1 | -6.4 | +0.4 | -3.2 | -2.1 | -12.8 |

- The follower is the largest lag. It carries about 21 uA (not the 40 uA s.2 says: `XMFS`
  W 4 / L 1 x 4 on NB gives 21.3 / 19.7 / 22.9 uA at tt / ss / ff). It drives the section's input
  (C1 of 24.2 x 24.2 um and R1) from its 1/(gm + gmb).
- With an ideal follower, a VCVS of the same gain and output DC, the crossing at ss, VC 0.9 moves
  from 13.86 to 16.57 MHz. The stages alone would meet f_high.
- The transient runs 2.4 % above the small-signal crossing there (14.20 against 13.86 MHz). With
  the limiter driven less hard, the frequency falls toward the crossing. With stage 1's tail at
  m = 2 instead of 3 (tt, VC 0.9): 15.22 -> 14.82 MHz, THD 10.5 -> 5.0 %. Part of f_high's
  margin is therefore borrowed from hard limiting. Any amplitude control that lowers THD costs
  some of it.

### 11.2 A flipped voltage follower: f_high passes, the parasitic mode wins at tt

`XMF` (W 10 / L 0.15) from DLB to OUT, with its drain X on 4 um of xhigh-po to VDD. `XMFS`
(W 8 / L 0.5) goes from OUT to VSS, with its gate on X. The output resistance falls by about
the local loop gain of gm2 times R. The whole amplifier draws 7-8 uA less than with the
source follower.

| | committed | FVF |
|---|---|---|
| small-signal crossing, ss VC 0.9 (MHz) | 13.86 | 15.81 |
| f_high tt / ss / ff (MHz, tran) | 15.22 / 14.20 / 16.49 | 17.15 / 16.02 / 18.25 |
| parasitic crossing at VC 0.5, loop gain tt / ss / ff | 2.26 / 1.85 / 1.41 | 2.66 / 2.28 / 1.66 |
| tt, VC 0.5 (tran) | 1.26 MHz | **46.1 MHz** (the parasitic mode) |
| f_low at ff (MHz) | 1.953 | 1.988 |
| idd at ff (uA) | 664 | 648 |

### 11.3 A pole that follows fp: a replica VCR in series with each input

Each input gets a replica of the section's VCR in series before the coupling capacitor. The replica
is `nfet_03v3_nvt` W 3.25 / L 0.9 with its gate on VC, and a MiM from its far end (YA / YB) to VSS.
The pole R_VCR(VC) x C follows fp: it is low at VC 0.5, where the parasitic mode lives, and high at
VC 0.9. The amplifier needs a VC pin for this. Results with the FVF of 11.2:

| MiM at YA/YB | parasitic loop gain, VC 0.5, tt / ss / ff | crossing ss VC 0.9 (MHz) | tran |
|---|---|---|---|
| none (only the gate behind the coupling) | 2.24 / 1.66 / 1.50 | 15.59 | tt and ss at VC 0.5 in the parasitic mode (35, 27 MHz) |
| 3 x 3 um | - | - | tt VC 0.5 parasitic (31.6 MHz) |
| 4 x 4 um (FVF with 6 um at X) | - | - | tt VC 0.5 parasitic (27.9 MHz) |
| 5 x 5 um | 1.74 / 1.20 / 1.20 | 15.05 | all in the main mode; see below |
| 8 x 8 um | 1.19 / 0.79 / 0.83 | 14.30 | (f_high lost again) |

With the 5 x 5 um MiM, the transient gives (VC 0.5 / 0.55 / 0.7 / 0.9):
- f_high passes: 16.29 / 15.25 / 17.31 MHz (tt / ss / ff).
- f_low still passes at ff: 1.910 MHz.
- Quadrature: at most 0.08 deg.
- idd: 416 / 279 / 647 uA.
- Mismatch: 6 of 6 samples start.

But start-up at VC 0.5 gets worse: 8.16 us at tt (was 1.63) and 13.3 us at ss (was 5.39). THD
rises to 15.0 / 11.3 / 10.2 % (ff now fails too), because the FVF adds loop gain.

The slow start at tt, VC 0.5 is not the parasitic mode. In G, the main mode grows by 1 us. Then
the limiter is pinned to one side (DLA mean 0.894 V against 0.853 V at rest), the oscillation
decays to 7 mV at D3, and it grows again only from 4-5 us. This is the slow mode of s.10.2, now
excited by the section outputs' DC shifting with amplitude. At VC 0.5 the VCR is near threshold
and rectifies. Holding the reset twice as long (RPOR 350 um) did not help: tt VC 0.55 then ran at
34.8 MHz.

As it stands, it trades start-up at the nominal corner for f_high at ss. The cause is found in
s.12: at VC 0.5 the replica's resistance is high, and the input node YA settles to the section's
output DC only slowly after the reset lets go. A switch across each replica during the reset cures
it, and s.12 keeps the design with those switches.

### 11.4 Amplitude control on stage 1's tail: THD 1.3-2.1 %, start-up 13-22 us

- **Steering.** Stage 1's tail current passes a steering pair (lvt W 16 / L 0.5). `MSTA` (gate
  VAGC) feeds the pair, and `MSTB` (gate NB) dumps to VDD. VB rises to 0.74 V to give the pair
  headroom (T1 0.21 V, TS 0.12 V at tt).
- **Detector.** It is on the stage-3 outputs. MiM 12 x 12 um couples each output to the gate of
  an lvt W 2 / L 2, which is biased by 300 um of xhigh-po from a diode of the same size. Each
  device sinks I_r x I0(x) from VAGC, where I0(x) is the modified Bessel function (exp of a
  sine, averaged).
- **Reference.** A pfet mirror sources 2.2 I_r into VAGC, so the set point is I0(x) = 1.1:
  x about 0.63, or about 20 mV per side at D3.
- **Integrator.** A MiM of 20 x 20 um on VAGC. The whole addition draws about 1.6 uA per
  amplifier.

| | tt VC 0.5 / 0.7 / 0.9 | ss | ff |
|---|---|---|---|
| THD (%) | 2.1 / 1.6 / 1.5 | 1.9 / (no start) / (no start) | 1.8 / 1.3 / 2.1 |
| amplitude Q (mV) | 2.9 / 2.5 / 2.3 | 2.6 | 2.8 / 2.4 / 3.4 |
| start-up (us) | 15.1 / 13.0 / 12.9 | 22.2 | 18.5 / 13.4 / 13.5 |
| frequency (MHz) | 1.194 / 8.38 / 14.42 | 0.756 | 1.879 / 9.92 / 15.83 |

- **THD is solved in principle.** Once the gain is held near one, the remaining distortion is a
  few percent.
- **Start-up is slow.** At rest the pull-up exceeds the detector's pull-down by only
  0.2 I_r = 0.04 uA, so VAGC climbs at 0.05 V/us. The attack is exponential in the amplitude, so
  it is fast, and the release is this slow current. The loop therefore overshoots and recovers
  slowly.
  - A reset that precharges VAGC to the top (an nvt switch on P), and an R in series with the
    integrating MiM for damping, are the next steps.
  - Even then, a loop that settles its amplitude within the start-up row's 2 us is doubtful at
    the bottom of the band: at ss, VC 0.5, 2 us is 1.6 periods.
- **Frequency falls with a linear loop.** At tt, VC 0.9 it drops from 15.22 to 14.42 MHz (11.1):
  amplitude control needs the FVF's band.
- **ss at VC 0.7 / 0.9 did not start.** The pfet/nfet mirror ratio moves at ss. With a net
  pull-up that small, VAGC then sits low.

### 11.5 Lower coupling corners and the tracking row

At VC 0.5 the corners are 360 kHz (input: 0.51 pF, 0.86 Mohm) and 127 kHz (second coupling). They
lead by 34 / 22 / 14 deg at ss / tt / ff (0.78 / 1.26 / 1.95 MHz), which is most of the row's
+-18 % at VC 0.5.

Both resistors tripled (RGA/B 450 um, RG3A/B 660 um) gave:
- ff tracking at VC 0.5: 18.0 -> 11.7 %; at VC 0.6: 9.4 -> 8.3 %;
- ss at VC 0.5 / 0.7 / 0.8 / 0.9 no longer settled within an 8 us record (the slow mode is 3x
  slower);
- tt start-up at VC 0.9: 5.0 us;
- tt f_high: 14.84 MHz.

At VC 0.6, the small-signal crossings (tt 4.23, ss 3.07, ff 5.68 MHz) show the rest of the error.
The amplifier's phase changes by about 2.8 deg/MHz there (-1.3 / -5.2 / -7.9 deg at ss / tt / ff),
because the coupling's lead falls and the stages' lag rises over the same 3-6 MHz. An equal-VC
tracking of 5 % therefore needs an amplifier whose phase is flat to about 3 deg over a 2.4:1
frequency spread. That means coupling corners of a few tens of kHz, which make the slow mode too
slow for the start-up row. Alternatively it needs an amplifier whose corners follow VC, like the
pole of 11.3.

### 11.6 The committed cell over the rest of the full corner set (not in CI)

Transient at VC 0.5 / 0.7 / 0.9 (`corners_full`):

| corner | result |
|---|---|
| sf | VC 0.5 in the parasitic mode (49.2 MHz); 12.0 / 17.5 MHz at VC 0.7 / 0.9. **idd 818-830 uA** (limit 700). THD 18.7-20.4 % |
| fs | VC 0.5 in the parasitic mode (28.1 MHz). VC 0.7 not settled in the record. VC 0.9 does not start |
| tt at -40 C | VC 0.5 and 0.9 not settled in the record. VC 0.7 starts in 8.5 us (quadrature 0.51 deg) |

- **fs and -40 C lack loop gain.** The stages' gm follows a resistor-defined reference current
  ((VDD - Vgs) / R). A constant-gm reference (a weak-inversion beta multiplier: I = n UT ln K /
  R, so gm R_load = ln K x R_load / R) would hold each stage's gain to a resistor ratio over
  process and temperature. At 0.9 V the pfet diode plus NB, about 0.35 + 0.57 V, leaves almost
  no room, so it needs wide pfets in weak inversion.
- **idd at sf exceeds the row, and the sections draw it.** The operating point in the loop bench
  (VC 0.7) shows each section's buffer stack (M1) at 317 uA at sf against 132 uA at tt. The
  amplifiers barely move: stage 1's tail is 16.5 against 14.5 uA, and the follower 23.3 against
  21.3 uA. So two sections alone take 635 uA at sf.
  - That is the signed-off section's own current at sf, with its input at the follower's DC.
  - The section's own check agrees: `napto check --block apf --corners sf --short` gives idd
    316.2 uA, a FAIL of its 250 uA row. Its datasheet covers tt / ss / ff only, so that row had
    not been judged at sf.
  - Noted for the apf block; not changed here.

### 11.7 What this leaves

In the order the measurements suggest:
1. a constant-gm bias (11.6);
2. the FVF with a VC-following input pole (11.2, 11.3), for f_high and the parasitic mode;
3. amplitude control with a precharged, damped integrator (11.4), for THD.

The slow mode's excitation at VC 0.5 (11.3) stands in the way of the start-up row's 2 us. So do
the start-up of any amplitude control at 1.6 periods and the 2.4:1 frequency spread at one VC
behind the equal-VC tracking row. Those two rows are for the CEO to weigh:
- the start-up row is written in us, but its reason speaks of periods at 2 MHz, while the band's
  bottom at ss is 0.78 MHz;
- the equal-VC tracking row sits beside the locked one.

This session changed no limit.

## 12. Kept: a flipped voltage follower, a VC-following input pole, and its reset bypass

### 12.1 What changed in `osc_amp.sch`

The cell gains a VC pin. `osc.sch` wires the master VC to both amplifiers.
- **Output.** A flipped voltage follower replaces the source follower:
  - `MF` (lvt W 10 / L 0.15) from DLB to OUT, with its drain on X;
  - `RFX`, 4 um of xhigh-po from X to VDD;
  - `MFS` (lvt W 8 / L 0.5) from OUT to VSS, with its gate on X.

  Its output resistance is divided by the local loop's gain. It draws less than the source
  follower did, so the amplifier's current falls by 7-8 uA.
- **Input.** Each input passes a replica of the section's VCR before its coupling capacitor:
  - `VRA` / `VRB` are `nfet_03v3_nvt` W 3.25 / L 0.9 with the gate on VC, the section's own size;
  - a MiM of 5 x 5 um (`CYA` / `CYB`) goes from YA / YB to VSS.

  The pole R_VCR(VC) x C follows the sections' fp, so it sits low where the parasitic mode
  lives (VC 0.5) and high at the top of the band.
- **Reset bypass.** `MSYA` / `MSYB` (`nfet_03v3_nvt` W 1 / L 0.5, gate P, like the reset's other
  switches) short each replica while the power-on reset holds.
  - Without them, YA at VC 0.5 settles to the section's output DC through the replica's
    high resistance after the reset has let go. That drift reaches the gates as a differential
    step of 6-8 mV (s.11.3: tt start-up 8.2 us).
  - With them, tt at VC 0.5 starts in 0.75 us (1.63 us in the cell of s.10).
- **Benches.** `tb_loop` now drives each amplifier's input at the DC of the section it drives,
  copied by an ideal VCVS behind a 1e9 s low-pass. The replica's resistance depends on that
  DC: at VC 0.5 a 30 mV difference (VDD / 2 against the section output's 0.42 V) moved the
  model's small-signal crossing by 3 %. The large-signal bench (`tb_amp`) still drives at
  VDD / 2. Its supply ramps from 0 V, so a DC copied the same way would start from 0 V. What it
  measures (the limiting level, the reset's release) comes after the input pole.
- **Model.** The amplifier's input admittance is recorded whole (conductance beside capacitance).
  The model loads each section with both. That changed the prediction by less than 0.1 %, but the
  load is now the cell's.

### 12.2 `napto check --block osc --corners tt,ss,ff` (full: nine VC points, 10 mismatch samples, 315 s)

| row | tt | ss | ff | result | cell of s.10 |
|---|---|---|---|---|---|
| f_low (MHz) | 1.229 | 0.757 | 1.908 | pass | pass (ff 1.952) |
| f_high (MHz) | 16.25 | **15.20** | 17.27 | **pass** | fail (ss 14.20) |
| quadrature (deg) | 0.03 | 0.07 | 0.01 | pass | pass |
| start-up (us) | 0.81 | 5.41 | 1.45 | fail | fail (ss 5.73, tt 1.63) |
| amplitude (mV) | 5.73 | 3.94 | 5.65 | pass | pass |
| idd (uA) | 416 | 279 | 647 | pass | pass (ff 664) |
| THD (%) | 14.9 | 11.3 | **10.3** | fail | fail (tt 14.2, ss 10.6, ff 9.65) |
| tracking (%) | 0 | 17.5 | 17.9 | fail | fail (18.3 / 18.0) |
| tracking_locked (%) | 0 | 1.46 | 3.69 | pass | pass (2.5 / 2.7) |
| model (%) | 4.80 | 4.88 | 2.56 | pass | pass (4.23 / 4.48 / 3.42) |
| mismatch (%) | 100 | 100 | 100 | pass | pass |

Mismatch at VC 0.5, beyond the row: 15 of 15 seeded samples start (5 each at tt_mm, ss_mm and
ff_mm), all in the main mode. At ff their frequency spreads from 1.83 to 2.06 MHz around the
nominal 1.91 MHz. The bottom of the band under local mismatch is therefore at the row's edge at ff.
The row is judged without mismatch, as it was.

What got worse, and why:
- **THD.** It is worse at every corner, and ff now fails by 0.3 point. The source follower's pole
  with the section's input capacitance filtered the limiter's harmonics. The FVF does not, and it
  adds loop gain. THD needs amplitude control (s.11.4).
- **The model's margin.** It is thinner at VC 0.55-0.65 (-4.4 to -4.9 % at tt and ss). The model
  is low there. At tt, VC 0.6, the transistor loop runs 8.2 % above the model's small-signal
  crossing (4.576 against 4.229 MHz). The model's large-signal step (the VCR's conductance under
  the swing) recovers only 3.0 % of that (4.356 MHz).

`napto agree` (worst error of the model / Verilog-A):

| | tt | ss | ff |
|---|---|---|---|
| schematic | 4.80 / 1.77 % | 4.88 / 1.40 % | 2.57 / 2.79 % |
| extracted sections | 4.58 / 2.77 % | 4.72 / 1.53 % | 3.28 / 3.52 % |

The Verilog-A amplifier is fitted at each VC, so the VC-following pole is in its fit. Its wrapper
leaves the VC pin open.

With the extracted sections, the agreement run's transistor oscillator gives f at VC 0.9 of
15.09 / 14.19 / 16.11 MHz (tt / ss / ff). So f_high at ss fails after extraction. It is better
than before: the old cell gave 13.3 MHz at the loop crossing there, s.10.4. The sections' own
extracted fp at ss is 3 % lower than the schematic's (apf datasheet).

### 12.3 Over the rest of the full corner set (VC 0.5 / 0.7 / 0.9, not in CI)

| corner | result |
|---|---|
| sf | VC 0.5 in the parasitic mode (41.7 MHz; the cell of s.10: 49.2 MHz). idd 803-823 uA, the sections' (s.11.6) |
| fs | VC 0.5 and 0.9 do not start; VC 0.7 starts in 8.5 us |
| tt at -40 C | VC 0.5 and 0.9 not settled in the record; VC 0.7 starts in 8.5 us |
| tt at 85 C | runs at every point: 2.31 / 9.04 / 14.13 MHz. f_high fails there (14.1). idd 842-846 uA |

These fail as in the cell of s.10. The constant-gm bias of s.11.6 is still the next step for
them.

### 12.4 Start-up at ss: the reset barely holds stage 3; experiments (not kept)

Start-up at ss is slow from VC 0.65 up: 2.96 us at VC 0.65, rising to 5.10 us at VC 0.9, where tt takes 0.8 us. A
probe of G at ss, VC 0.9 shows why.
- **The G3A-G3B short does not hold.** While the reset is on, G3A and G3B drift 29 mV apart
  (0.4 us: 679 against 650 mV). `MS3`'s gate is P (0.74 V falling to 0.47 V at 0.4 us), and its
  channel sits at about 0.66 V. So Vgs is +0.08 V at best. At ss, with 0.66 V of source-bulk
  bias, the native device's threshold is no longer negative, so the switch hardly conducts.
- **The drift pins the loop.** The limiter outputs drift 55 mV apart, and G's output DC moves
  by 40 mV over 0.1-1.5 us. Through the sections this is the slow mode's kick.

Variants on the committed cell. The short set is VC 0.5 / 0.55 / 0.7 / 0.8 / 0.9; the three P2 rows
skip VC 0.8. Start-up is in us, over VC, and leaves out points that ran in the parasitic mode:

| variant | start-up tt | ss | ff | other |
|---|---|---|---|---|
| committed | 0.73-0.81 | 0.83-5.41 | 1.09-1.45 | - |
| RPOR 350 um (reset twice as long) | 1.45-8.74 | 1.72-2.66 | 1.76-3.55 | tt, ss at VC 0.55 in the parasitic mode (34.5 / 26.4 MHz) |
| `MS3` on a second, slower reset (P2: MiM 16 x 16, 350 um) | 1.21-2.66 | 1.35-6.64 | 1.79-2.94 | - |
| `MSA`, `MSB` on P2 | 1.30-3.67 | 1.58-4.82 | 1.67-4.17 | tt VC 0.55 parasitic |
| `MSA`, `MSB`, `MSYA`, `MSYB` on P2 | 1.30-10.1 | 1.57-2.60 | 1.65-3.37 | tt, ss VC 0.55 parasitic |
| `MS3` W 4 um | 0.81-1.70 | 1.41-5.37 | 1.23-1.99 | - |
| `MS3` W 4 um and a GA-GB switch W 4 um | 0.96-1.76 | 1.03-5.36 | 1.39-2.09 | tt VC 0.55 parasitic (34.2 MHz); f_high ss 15.15 |

- **The parasitic mode is not only a VC 0.5 matter.** `make loopgain` (which now lists every
  crossing) shows it at VC 0.55 and 0.6 as well:
  - VC 0.55: 34.6 / 26.4 / 44.3 MHz with loop gain 2.09 / 1.63 / 1.34 (tt / ss / ff);
  - VC 0.6: 2.04 / 1.64 / 1.30;
  - VC 0.5: 1.73 / 1.19 / 1.19.

  The input pole of s.12.1 lowers it only at VC 0.5. In the committed cell the main mode wins
  because the release kicks it. Every quieter or later release above lets the parasitic mode
  win somewhere.
- **A pole that follows VC more steeply** would cover VC 0.55-0.6 without touching VC 0.9: the
  replica placed after the coupling capacitor, where its channel sits at VB (0.63 V), would be
  in deep weak inversion at low VC. Its resistance there would then be exponential in the native
  threshold, which moves about 3x in resistance between ss and ff. It was not tried.
- **ss at VC 0.5 (5.4 us) is another matter.** It did not move with any reset variant. The VCR
  rectifies there (s.11.3).

### 12.5 What a constant reference current would do (bench-only experiment)

Before designing a constant-gm bias, `osc_bias`'s resistor (RREF) was replaced by an ideal
5.7 uA source, its tt value, at every corner. This was a test of the idea; the ideal element
would not stay in a cell. VC 0.5 / 0.7 / 0.9:

| corner | start-up (us) | THD (%) | other |
|---|---|---|---|
| tt | 1.72 / 0.77 / 0.81 | 14.5 / 15.0 / 13.7 | as committed |
| ss | 2.63 / 2.50 / 3.68 | 13.3 / 14.0 / 9.5 | f at VC 0.9 15.37 MHz |
| ff | 1.99 / 1.49 / 1.82 | 6.5 / 6.4 / 6.2 | idd 639 uA |
| fs | (VC 0.5 not settled) / 4.67 / 6.70 | - | starts at VC 0.9 (the resistor reference: no start) |
| sf | - | - | VC 0.5 still in the parasitic mode (40.8 MHz) |
| tt at -40 C | (not settled) / 9.21 / (2 cycles) | 21.1 at VC 0.7 | still fails |

- **The trade moves, it does not go away.** Start-up at ss improves, and fs starts at VC 0.9.
  But THD moves from ff to ss, and ff's start-up at VC 0.5 reaches 1.99 us.
- **Why.** The stages' gain is not set by their current alone: gm/I falls as ff pushes the
  lvt pairs toward moderate inversion.
- **What it needs.** A constant-gm reference (gm, not I, held against a resistor) is the form
  to try. At -40 C something other than current limits the loop.

## 13. Kept: I/Q amplitude control (session of 2026-12-16, evening)

s.11.4 showed that THD needs the loop gain held at one by something other than the limiter, and
that an envelope detector on one signal (I alone) ripples at 2f, so its loop had to be slow:
start-up took 13-22 us. This oscillator has both I and Q. A detector that sums the two squared
has no ripple at 2f, so the control can be fast.

### 13.1 What changed in `osc_amp.sch` (new pin AGC, joined between B and G in `osc.sch`)

- **Detector.** MiM 6 x 6 um from each limiter input (D3A, D3B) to the gate of an lvt W 8 / L 1
  (`MDA`, `MDB`), each gate biased at VD through 600 um of xhigh-po. VD is the diode `MDD` (same
  size, four in parallel, so its own offset counts half), fed with 4 I0 (I0 about 0.36 uA at tt)
  from `MN1` (W 1 / L 4 on NB) through the pfet mirror `MPR` / `MPD` (W 10 / W 40, L 2). In weak inversion each pair draws 2 I0 cosh(v/nUT) from the pin AGC.
  Joined with the other cell's, the sum is 2 I0 [cosh(x sin) + cosh(x cos)] = 4 I0 (1 + x^2/4 +
  x^4 (3 + cos 4wt)/192 ...): no 2f term, the first ripple is at 4f and of order x^4.
- **Threshold.** `MPA` (W 23 / L 2, 2.3 x `MPD`) sources 2.3 I0 into AGC. The excess of the
  detectors above it flows in the pfet diode `MPC` (W 1 / L 2); below it AGC rises to VDD and
  nothing else moves. The long, narrow `MPC` keeps it off until `MPA` has left triode (with
  `MPC` W 1 / L 1 and `MPA` W 4.6 / L 1, ff did not start: the control was on at rest).
- **Action.** `MPX` (W 7 / L 2) mirrors the excess into the diode `MNY`; `MNX` (both W 2 / L 2)
  pulls it from NB1, the gate of stage 1's tail `MT1`, which sits behind `RB1` (35 um, about
  200 kohm) from NB; `CNB1` (MiM 20 x 20 um) with `RB1` filters NB1 (about 160 ns).
  A few tens of mV on NB1 halve stage 1's current, so the control needs only a few hundred nA and
  its nodes stay fast. Only stage 1 moves: pulling NB itself (every tail) shifted D3's DC, which
  the detectors' coupling took for amplitude, and the loop relaxed at 2-4 us with NB swinging
  220 mV (measured, tt, VC 0.7).
- **Reset.** `MSDA` / `MSDB` (nvt W 1 / L 0.5) hold the detector gates at VD during the power-on
  reset, as `MSA` / `MSB` hold the input gates. Every reset switch now takes PS, P squared by two
  inverters, and `MSA` / `MSB` are W 8 (13.4).
- **Input pole.** The 5 x 5 um MiMs at YA / YB (s.12) are gone. With the limiter linear the loop
  runs below its hard-limited frequency (s.11.1: part of f_high's margin was borrowed from hard
  limiting), and the detectors load D3: with the MiMs, f at ss, VC 0.9 was 14.73-14.82 MHz; 4 x 4
  gave 14.95, 3 x 3 15.09, none 15.29. The parasitic mode they kept out did not come back at tt
  VC 0.5-0.6 or ss VC 0.55 (short benches): with a linear control the mode of highest loop gain
  wins, where with a hard limiter the first to reach the limiter did. The replica VCRs stay, now
  into the coupling capacitor only.

Variants measured on the way (tt, VC 0.7 unless said; f / THD):

| variant | result |
|---|---|
| nfet detectors W 2 / L 1 at 1.4 uA (moderate inversion), current injected into stage 1's tail node T1 (M = 32) | 8.67 MHz / 3.3 %; ff does not start (control on at rest) |
| same, wide `MPA` / `MPR` and long `MPC` | 8.99 MHz / 12.2 %: moderate inversion gives a 20 % current rise for 65 mV of swing, too weak |
| pfet detectors W 4 / L 0.5 | 8.92 MHz / 10.4 %: a pfet lvt is in strong inversion at 1 uA (200 mV a decade at W/L 1) |
| weak-inversion nfet detectors, control pulling NB (every tail) | relaxation, NB swinging 220 mV |
| the same pulling NB1 (stage 1 only), `MPX` W 8 / L 2 and `MNX` W 2 | 8.59 MHz / 1.3 %; ff and tt VC 0.5 do not settle (the control loop rings) |
| `MPX` W 3.5 / L 1, `MNX` W 1 (gain about 7) | THD below 1 % at tt, ff still on at rest (threshold 5 %) |
| threshold 15 %, detectors W 8 / L 1 (kept) | THD 6.2 % tt, 6.1 % ss VC 0.9, 2.5 % ff |
| a pfet transmission switch across G3A / G3B on an inverted P | ss, VC 0.9 start-up 4.08 us (4.03 without): not kept |

### 13.2 The model and the Verilog-A view

- **Loop bench.** `tb_loop` draws a current from each cell's AGC pin; `loop.spice` writes the
  amplifiers' transfer at rest (`loop_ac_0`) and at each of the spec's `agc_levels` (25-300 nA).
  The model finds the main mode at every level and interpolates its frequency (over log loop
  gain) where the loop gain is one: the frequency of the controlled loop. At tt, VC 0.7 the
  crossing moves from 8.90 MHz at rest to 8.78 MHz at a loop gain of 0.1.
- **The swing** for the VCR's describing function is still the limiter's compression of the loop
  gain at rest. The detector holds the limiter at the start of its compression, and the
  large-signal bench (`tb_amp`, control held off: AGC at VDD) measures the limiter's level. With
  the control on in that bench (one cell alone, I without Q) the level came out low and the model
  was 5.3-5.6 % low at ss, VC 0.5; with it off, -2.1 %.
- **Verilog-A.** `osc_amp.va` has no detector. Fitted at rest it ran hard-limited and 5.5-6.2 %
  above the transistor oscillator at tt. It is now fitted at the strongest control level that
  leaves the loop gain above 1.5 (`VA_MARGIN`): it starts, its limiter is only lightly engaged, and
  it has the cell's phase while running. With a margin of 1.15 it was closer (tt, short:
  0.3-1.4 %), but in the full grid it did not start at tt VC 0.8 and 0.9 and at ss VC 0.85: a view
  with no noise and a loop gain of 1.15 does not grow out of its symmetric rest within the record.
  `napto agree --corners tt,ss,ff --view sch` (full grid, committed cell): model 2.09 / 2.84 /
  4.29 %, Verilog-A 2.99 / 1.46 / 4.29 % worst (tt / ss / ff); the section's rows are unchanged.
- **Operating point.** With the new devices the loop bench's DC solution found the limiter
  loads' second, non-physical solution (DLA at 26 V, s.8 and s.9 saw the same with xhigh-po
  loads); `tb_loop` and `loopgain.spice` now start it from `.nodeset` at the limiter outputs' level.

### 13.3 First version, short check (310 s), against the cell of s.12

This was the cell of 13.1 with W 1 switches on P, a single `MDD`, `MPX` W 3.5 / L 1 and no
`CNB1`; 13.4 gives the cell as committed now.

| row | tt | ss | ff | result | cell of s.12 |
|---|---|---|---|---|---|
| f_low (MHz) | 1.199 | 0.760 | 1.879 | pass | pass (ff 1.908) |
| f_high (MHz) | 15.84 | 15.29 | 16.96 | pass | pass (ss 15.20) |
| quadrature (deg) | 0.25 | 0.05 | 0.04 | pass | pass (0.03 / 0.07 / 0.01) |
| start-up (us) | **2.44** | 5.59 | **2.42** | fail | fail (0.81 / 5.41 / 1.45) |
| amplitude (mV) | 4.19 | 3.68 | 2.98 | pass | pass |
| idd (uA) | 406 | 279 | 634 | pass | pass (416 / 279 / 647) |
| THD (%) | **6.7** | **7.6** | **2.4** | **pass** | fail (14.9 / 11.3 / 10.3) |
| tracking (%) | 0 | 19.7 | 16.9 | fail | fail (17.5 / 17.9) |
| tracking_locked (%) | 0 | 3.47 | 1.72 | pass | pass (1.46 / 3.69) |
| model (%) | 2.30 | 2.86 | 4.55 | pass | pass (4.80 / 4.88 / 2.56) |
| mismatch (%) | 100 | 100 | 100 | pass | pass |

`napto agree --corners tt --view sch --short`: model 0.03-2.31 %, Verilog-A 0.31-1.37 % (was 4.80 /
1.77 % worst, full grid).

What got worse, and why:
- **Start-up at tt and ff** (now 1.7-2.4 us from VC 0.6 up). The supply ramp's kick overshoots,
  the control clamps it, and the amplitude dips below 90 % of its final value for a few periods
  before it settles. This was probed in the stronger variant of 13.1 (THD below 1 %: at tt, VC
  0.7 the amplitude at I fell to 1.38 mV against 1.77 final at 1.2-1.8 us); the kept cell's
  envelope was not probed. A softer control
  (more threshold, less gain) or a control held off until the reset has let go are the next
  things to try; neither was.
- **ss** keeps its slow start (s.10.2, s.12.4): at VC 0.9 the oscillation reaches 3.7 mV by
  0.75 us, then G3A and G3B drift 24 mV apart after the reset and the oscillation decays to
  0.45 mV before it grows again at 3.4 us. A pfet switch across G3A / G3B (13.1) did not change it.
- **Under local mismatch** (3 samples per corner, VC 0.7; not a row's figure): THD 8.5-13.2 %,
  quadrature error up to 4.05 deg, I and Q amplitudes 12-18 % apart. The cell of s.12 gave THD
  6.1-17.8 % and quadrature up to 3.19 deg on the same seeds. Each cell's threshold and mirror
  (`MPA`, `MPC`, `MPX`, `MNY`, `MNX`) carries its own offset, so B and G are pulled unequally.
  Larger devices there are the next step.

Not rerun with this cell: the full corner set (s.12.3), the extracted-section agreement, the full
(nine-VC, ten-sample) check.

### 13.4 The reset edge, matching and the control's ripple (kept)

Three changes to the first version (13.3) made it start within the row and under local mismatch.

- **A square reset edge.** P is the CPOR-RPOR decay, so each nvt switch let go slowly and at a
  corner-dependent moment, and at ss barely conducted (s.12.4). Two inverters (`MI1P/N`,
  `MI2P/N`, W 2 / 1, L 0.5) make PS: full gate drive while the reset holds, a clean release about
  0.35 us after the ramp. The input-gate switches `MSA` / `MSB` went to W 8 (with W 8 switches on
  the slow P alone the input stayed shorted until about 0.8 us, and a W 8 `MS3` alone did nothing).
  Start-up, short VC points: 0.36-0.83 us at tt, ss and ff except ss at VC 0.5 (2.77 us, 0.76 MHz:
  two periods; the section's own DC settles through its VCR there, s.11.3). With PS and W 1
  switches, ff at VC 0.9 took 2.74 us.
  The same change on the cell of s.12 (no amplitude control) gives start-up 0.36-0.81 us apart
  from ss VC 0.5 (2.74 us) with THD 14.1 % at tt; it is the reset, not the control, that starts it.
- **Matching of the threshold.** In 10 seeded samples per corner (VC 0.7) the first version (with
  the square edge) failed four times. ff sample 5 did not start: the threshold came out negative,
  with AGC at 0.61 V at rest and NB1 pulled 28 mV. Three samples (tt 5, tt 8, ff 4) ran with a slow
  amplitude modulation (sidebands 0.18 MHz apart, so no settled cycles); quadrature reached
  8.2 deg. `MDD` four in parallel (its offset halved) cured the first. Larger
  control mirrors (`MPX` W 7 / L 2, `MNY` and `MNX` W 2 / L 2) cut the quadrature error under
  mismatch from up to 9.0 deg to 2.6 deg.
- **The control's 2f ripple.** Mismatched detectors no longer cancel I^2 + Q^2 exactly, and NB1
  carried +-22 mV of ripple in the modulated samples (AGC node +-42 mV). `CNB1` (20 x 20 um) on
  NB1 filters it: 30 of 30 samples settle, quadrature at most 2.97 deg. A 30 x 30 um MiM gave the
  same samples with start-up up to 5 us.

Tried and not kept: the control on stage 3's tail instead of stage 1's (the control loop rings:
22 of 30 samples and 5 of 6 nominal points never settled); the detectors' bias resistors at
300 um (corner 620 kHz: no better); a threshold of 25-30 % (THD 9.8-11 % at tt); the limiter pair
at W 6 (THD 10-10.6 % at a threshold of 30 %, though f at ss, VC 0.9 rose to 15.73 MHz: less
capacitance on D3).

Under local mismatch (10 seeds per corner, VC 0.7; not a row), with RPOR 175 um: 30 of 30
oscillate and settle, quadrature error 0.01-2.97 deg, THD 2.8-11.4 %, start-up 1.1-6.2 us. With the
committed RPOR of 350 um (the full check's samples, the same seeds): quadrature 0.05-2.90 deg, THD
2.8-11.4 %, start-up 0.84-5.20 us. The filter slows the control's settling when mismatch has moved
the threshold. The nominal start-up row is unaffected (below); the spread under mismatch is left
for a row of its own, if one is wanted.

- **A longer reset.** RPOR 175 -> 350 um: the reset lets go at about 0.7 us. At ss, VC 0.5 the
  sections' own DC (C1 x Rmos, about 1 us there) has then settled, and start-up fell from 2.82 to
  1.20 us. No point of the short set ran in the parasitic mode (with the cell of s.10, without the
  control and the square edge, a reset twice as long had let it win at VC 0.55, s.12.4).

### 13.5 `napto check --block osc --corners tt,ss,ff` (full: nine VC points, ten mismatch samples, 562 s)

The committed cell (13.1 with 13.4), against the cell of s.12 (s.12.2):

| row | tt | ss | ff | result | cell of s.12 |
|---|---|---|---|---|---|
| f_low (MHz) | 1.201 | 0.758 | 1.883 | pass | pass (ff 1.908) |
| f_high (MHz) | 15.82 | 15.22 | 16.95 | pass | pass (ss 15.20) |
| quadrature (deg) | 0.015 | 0.033 | 0.009 | pass | pass (0.03 / 0.07 / 0.01) |
| start-up (us) | 1.10 | 1.50 | 1.05 | **pass** | fail (0.81 / 5.41 / 1.45) |
| amplitude (mV) | 4.36 | 3.65 | 3.56 | pass | pass |
| idd (uA) | 410 | 282 | 639 | pass | pass (416 / 279 / 647) |
| THD (%) | **7.3** | **7.6** | **3.5** | **pass** | fail (14.9 / 11.3 / 10.3) |
| tracking (%) | 0 | 19.5 | 16.8 | fail | fail (17.5 / 17.9) |
| tracking_locked (%) | 0 | 3.19 | 1.74 | pass | pass (1.46 / 3.69) |
| model (%) | 2.09 | 2.85 | 4.29 | pass | pass (4.80 / 4.88 / 2.56) |
| mismatch (%) | 100 | 100 | 100 | pass | pass |

- **What is left.** One row, the equal-VC tracking row (s.9): slave fp / f_osc at VC 0.5 is 0.741
  at tt, 0.597 at ss and 0.865 at ff. The couplings' lead differs with the frequency, which
  differs 2.5:1 between corners at one VC. Coupling resistors ten times longer (RGA 1500 um, RG3
  2200 um) brought VC 0.5 to -9 / +7.5 %. Then f at ss, VC 0.9 fell to 14.2 MHz and ss start-up
  took 5.8 us. Not kept.
- **Where the model is weakest.** It is 4.3 % high at ff, VC 0.9. At VC 0.9 the VCR's describing
  function barely moves the frequency. The controlled loop crossing moves it by only 0.8 % (17.85
  at rest, 17.73 MHz). The transistor oscillator still runs at 16.95 MHz. Some large-signal effect
  of the control, not yet identified, lowers the frequency there.

`make datasheet` (after `make pex`), `napto agree --view pex` with the extracted sections: model
3.13 / 3.08 / 4.42 %, Verilog-A 3.94 / 1.92 / 4.97 % (tt / ss / ff; the last 0.03 point inside
its limit); f at VC 0.9 14.84 / 14.25 / 15.93 MHz (the cell of s.12: 15.09 / 14.19 / 16.11). A first
run of the same, with a test suite and other simulations sharing the machine, lost the extracted
tt transients from VC 0.65 up to the runner's 300 s limit; they are reported as failed, not read.

### 13.6 The rest of the full corner set (VC 0.5 / 0.7 / 0.9; not in CI, not rerun as `--full`)

| condition | result |
|---|---|
| sf | runs in the main mode at every point: 2.95 / 11.53 / 17.36 MHz (the cell of s.12 ran at 41.7 MHz at VC 0.5). f_low 2.95 MHz misses the row there, and idd is 788-791 uA (the sections', s.11.6) |
| fs | VC 0.5 and 0.9 do not start; VC 0.7 runs at 6.17 MHz (start-up 2.47 us) |
| tt at -40 C | VC 0.7 runs (9.77 MHz, THD 10.3 %); VC 0.5 not settled in the record, VC 0.9 only 4 cycles |
| tt at 85 C | runs at every point: 2.28 / 8.92 / 13.92 MHz (f_high misses), start-up 3.0-3.6 us, THD below 2 % |
| tt at 0.855 V | VC 0.5 1.80 MHz; VC 0.9 does not start |
| tt at 0.945 V | VC 0.5 0.79 MHz, VC 0.9 14.80 MHz (f_high misses) |

The cell of s.12 on the same benches: tt at 0.855 V, VC 0.9, fs at VC 0.9 and -40 C at VC 0.9
fail the same way (checked this session). These failures are the loop gain's, not the control's.
Next steps:
- a constant-gm bias (s.11.6) for fs and -40 C;
- the section's own current at sf (its apf row, s.11.6).

## 14. The current row back at its first limit (600 uA)

The `idd` row was first given 600 uA and later moved to 700 uA on a hand analysis of the two
sections' current at ff. A limit never changes, so the row is judged at 600 uA again. The tables
above that mark `idd` as passing (s.12.2, s.13.5: 639 uA at ff) were judged against 700 uA: at
600 uA the row fails at ff, and at sf and 85 C of the full set. It stays in the unmet list
(`make unmet`) until the current is brought under 600 uA at every condition; the attempts made
for it are in `blocks/osc/attempts.yaml`.
