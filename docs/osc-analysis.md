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

- AC coupling: 100 fF MiM into each gate, 0.86 Mohm (xhigh-po 150 um) to VB = 0.63 V; the unused
  input is tied to REF, a divider at the section-output DC (0.41 V), so both gates step alike at
  power-up (otherwise the step saturates the pair for several RC and the start-up took 2.8 us).
- Three resistor-loaded lvt pairs (W 20 um, L 0.15 um, about 7 uA per side, 0.25-0.3 V drop: gain
  15 x drop per stage), a small-swing pair as limiter (about 0.1 V full steering: the tanh that sets
  the amplitude), an nfet follower (40 uA) that drives the next section's input (about 10 kohm at
  the top of the band) with ~1.7 kohm.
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

| | tt | ss | ff |
|---|---|---|---|
| frequency (MHz) | 1.40 / 9.10 / 15.47 | 0.90 / 7.60 / 14.45 | 2.12 / 10.53 / 16.75 |
| quadrature error (deg, worst) | 0.13 | 0.10 | 0.16 |
| start-up (us, worst) | 1.64 | 3.60 (VC 0.5) | 1.58 |
| amplitude at Q (mV, smallest) | 4.96 | 3.15 | 4.71 |
| supply current (uA, worst) | 430 | 289 | 664 |
| THD of I (%, worst) | 12.3 | 8.2 | 8.3 |
| slave fp / f_osc | 0.64 / 1.22 / 1.57 | 0.51 / 1.16 / 1.54 | 0.77 / 1.29 / 1.59 |
| model frequency error (%, worst) | 2.6 | 2.7 | 3.7 |
| oscillates under local mismatch (3 samples, VC 0.7) | 0 % | 0 % | 0 % |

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
mismatch and do not show it; the block is therefore not yet a signed-off design.

What this leaves for the next design step: the amplifier's DC gain from its input to the
limiter is about 180, so a 1 mV input offset (the pair's mismatch is of that order) already
moves the limiter; an offset-tolerant amplifier (AC coupling between stages, or a slow DC
servo around the first two) is needed before the coupling can be slowed, and then the
pseudo-resistor coupling above gives the tracking.
