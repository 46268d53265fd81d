# APF section at 0.9 V: hand analysis (first milestone)

This page sizes the all-pass section by hand, shows which design levers were tried and what
each gives, and confirms or revises each row of `blocks/apf/spec.yaml` **once**. After this
milestone the limits are fixed. Figures marked *(sim)* were read from ngspice runs of the
committed netlist (`napto fit`, `napto check`); the rest is hand arithmetic on them.
Theory: Metin, Herencsar, Cicekoglu (reference 000), eqs. (1)-(21).

Circuit (`blocks/apf/apf.sch`): C1 from IN to Y; M3 (VCR, nfet_03v3_nvt) between Y and X,
gate VC; the IVB is M2 (nfet_01v8_lvt, common source, gate Y, drain X) and M1 (nfet_01v8_lvt,
gate and drain at VDD, source X) in series between the rails; R2 from X to OUT and R1 = m R2
from IN to OUT, both chains of res_high_po_1p41 units.

## 1. Bias point and current density

Y has no DC path but the VCR, so V(Y) = V(X) at DC: the IVB biases itself at its trip point.
With M1's bulk tied to its source (section 2) M1 and M2 carry the same current at the same
Vgs, so V(X) = V(Y) = VDD/2 = 0.45 V at every corner *(sim: 0.4500 V at tt, ss, ff)*. The input
is biased at VDD/2 too, so R1 and R2 carry no DC current.

Vgs = 0.45 V is below the lvt threshold (vth = 0.53 V at L = 0.35 um, tt): **the buffer works
in weak inversion**, gm/Id = 24 /V. The current density at this fixed Vgs is set by the
process, not by the designer:

| L [um] | Id per um of W at Vgs = Vds = 0.45 V, tt [uA/um] | Cgg per um [fF/um] | gm/Cgg (fT) [MHz] | ss / ff current vs tt |
|---|---|---|---|---|
| 0.15 | 0.091 | 0.53 | 620 | 0.33 / 3.9 (W=1280: 39 / 464 uA) |
| 0.35 | 0.143 | 1.36 | 400 (intrinsic) | 0.52 / 1.87 |
| 0.5  | 0.150 | 1.98 | 290 | 0.55 / 1.79 |
| 1.0  | 0.149 | 4.32 | 130 | 0.60 / 1.64 |

(reverse short-channel effect: L = 0.35-1 um carries more current per square than L = 0.15.)
Chosen: **M1 = M2 = 800/0.35 um, nf = 16**: Id = 116 uA at tt *(sim)*, 62 uA at ss, 213 uA at
ff; gm = 2.8 mS; RO = 1/(gm1 + gds1 + gds2) = 344 ohm (tt), 628 ohm (ss), 193 ohm (ff).
Temperature moves it much more: 20 uA at -40 C and 301 uA at 85 C (tt) *(sim)*: a
self-biased weak-inversion stack has no current reference.

## 2. Bulk of the load device M1: tied to its source (isolated p-well in deep n-well)

If M1's bulk sits on the substrate (VSS), the conductance looking into its source is
gm1 + gmb1 = n gm1, so in weak inversion k = gm2/(gm1 + gmb1) = 1/n, and M1's threshold rises
by the body effect. Simulated at the design size (W = 800, L = 0.35, tt): **k = 0.816 with the
bulk on VSS, 0.962 with the bulk on X**; the trip point moves from 0.450 V to 0.416 V (so the
VDD/2 input bias would push DC current through R1/R2). With the bulk tied, M1 and M2 follow
the same exponential law, Vx = VDD - Vy for matched devices: the buffer is linear to first
order whatever the inversion level (this is why THD stays below 1 % at tt), and k does not
depend on n, which moves with corner and temperature (ss/ff: 0.811/0.821 against
0.963/0.962). The remaining k < 1 is gds1 + gds2.

Cost: M1 sits in an isolated p-well inside deep n-well (DNW to VDD, n-well ring, spacing
dnwell.2 = 6.3 um), and the p-well/DNW junction adds capacitance from X to VDD that the
schematic model does not carry; the layout issue must check it in PEX (it adds to Cx).
**Decision: tie M1's bulk to X.** M2's bulk is its source (VSS) anyway.

## 3. Gain k, RO and the buffer's capacitances

From `napto fit` (operating point for Rmos, RO, k; one AC probe at 20 MHz for the effective
capacitances at Y and X, overlap and Miller included; tt, VC = 0.9 V) *(sim)*:

| | tt | ss | ff |
|---|---|---|---|
| k = gm2 RO | 0.962 | 0.963 | 0.962 |
| RO [ohm] | 344 | 628 | 193 |
| Cin at Y [pF] | 1.68 | 1.60 | 1.76 |
| Cx at X [pF] | 2.27 | 2.31 | 2.24 |
| effective fT = gm2/(2 pi Cin) [MHz] | 265 | 152 | 450 |
| buffer pole 1/(2 pi RO Cx) [MHz] | 204 | 110 | 368 |

Note: the BSIM operating-point capacitances (cgg = 1.09 pF) leave out the gate overlaps; the
input capacitance seen at Y is 1.70 pF because the gate-drain overlap is Miller-multiplied by
(1 + k). The fit therefore measures Cin and Cx by AC, not from `cgg`.

## 4. What the buffer does to the all-pass, and the limit on flatness

With the input capacitance Cin at Y and R1 = m R2 (node equations as in `napto/model/nodal.py`):

    Vy/Vin = s C Rmos / ((1 + k) + s (C + Cin) Rmos)
    T(s)   = [R2 (1 + k) + s Rmos (R2 (C + Cin) - k R1 C)] / [(R1 + R2)((1 + k) + s (C + Cin) Rmos)]

so the pole is wp = (1 + k)/(Rmos (C + Cin)) and the section is an all-pass only if
**k m x = 2 with x = C/(C + Cin)**. The DC gain is 1/(1 + m), so

    level = -20 log10(1 + 2/(k x))   (-9.54 dB only when x = 1, k = 1)

RO adds an error that is not constant over the tuning range: at high frequency the current
2 Vy/Rmos flows through RO, and the high-frequency gain falls by about 4 RO/Rmos relative to
DC. Rmos spans 10:1 over 2-20 MHz, so one m cannot hold both ends. Writing
wT = gm2/Cin = k/(RO Cin) and a = Cin/C:

    RO/Rmos(fp) = (wp/wT) * k (1 + 1/a)/(1 + k)

At the top of the band, fp = 20 MHz and fT = 265 MHz (tt): RO/Rmos = 0.037 (1 + 1/a). The
spread of the HF gain error across the band is about 0.9 x 4 RO/Rmos_min = 0.13 (1 + 1/a):
at least **13 %, about 1.1 dB, for any C** (a -> infinity), against a ±0.5 dB window
(12 % peak to peak) that must also hold the frequency shape between DC and 3 fp. At ss
(fT = 152 MHz) the floor doubles. In addition the buffer's own pole (204 MHz tt, 110 MHz
ss) sits within a decade of 3 fp = 60 MHz: the k term loses 4 % (tt) to 13 % (ss) in
magnitude there, another 0.3-1 dB. **No choice of W, L, C or m in this topology holds
±0.5 dB up to 3 fp at fp = 20 MHz across tt, ss, ff.** A model sweep over W (0.5-1.1 x the
design, bounded by the ff current), C (0.5-3 pF) and m (2.2-9) confirms it: the best
worst-corner flatness over 2-20 MHz is 2.3 dB, and the designs that keep the phase at fp
within ±5° are worse (about 7 dB).

Why the paper does not see this: its 90 nm buffer biases at Vgs = 0.45 V with vth = 0.26 V
(strong inversion): RO = 146 ohm and a 5.7 GHz buffer bandwidth, 20-30x SKY130's here.

## 5. Design levers tried

| lever | what it gives here | kept? |
|---|---|---|
| bulk tie of M1 (isolated p-well) | k 0.816 -> 0.962, trip point at VDD/2 at every corner, linear IVB | yes |
| channel length | L = 0.15: fT x1.6 but k = 0.87 (gds) and ff current 3.9x tt (464 uA); L = 0.5/1.0: fT x0.7/0.3 | L = 0.35 |
| current density | fixed by Vgs = VDD/2 in a two-device stack *with both bulks on their sources*; W scales gm and Cin together, so fT and the bound of section 4 do not depend on W. Wrong once M2's threshold is moved: forward body bias of M2 (below) raises the current density about 2.5x, so the same current needs 375 instead of 900 um and fT rises about 2.4x (docs/apf-attempts.md, A01-A02) | W set by the ff current (213 uA) in the committed block |
| body bias | bulk of M2 tied to Y (DTMOS): k = n > 1, but the p-well/source junction is forward biased 0.45 V from the high-impedance node Y, fed only through Rmos (up to 0.5 Mohm): tens of mV offset at 27 C, hundreds at 85 C. A *separate* well bias of M2 (its own isolated p-well at +0.36 V from a low-impedance source) has none of that and is the lever that moved flatness and phase (A01-A02, A11); a body only AC-coupled to Y gives k = 1.13 (A07) | DTMOS no; a biased well yes (the recorded attempts) |
| k compensation (the MOSFET-C all-pass paper, Sec. 4.1, eqs. (13)-(14), W2 > W1) | while both devices are in weak inversion gm2/gm1 = 1 whatever W2/W1. Wrong as a general statement: an M1 narrow and long enough to leave weak inversion (40/1.0 against 750/0.35 um, IC 1.7-3.7) gives k = 1.4-1.66, at the price of M2's current density and fT (A05) | costs more than it gives (A04-A07) |
| m compensation (eq. 15-16) | compensates both RO and x: m = 6 (24/4 units), flat at mid band | yes |
| a compensation that tracks VC | the HF error 4 RO/Rmos follows Rmos; a second VCR across R2 makes m follow it (A22: flatness 0.33 dB at tt), but RO moves 2x with the corner and nothing then offsets the buffer's phase lag | no (A22-A23) |
| R values | R2 = 4 x 2.58 kohm: RO/R2 = 3 %; the R chains' own substrate capacitance (43 fF on R1) made a distributed RC at 18 MHz with 20 um units, so units are 10 um | R2 = 10.3 kohm |
| C | C = 1.02 pF (one MiM cell 22.4 x 22.4 um): a = 1.7, m = 6; a larger C lowers m (level up) but raises RO/Rmos (flatness down), section 4 | 1 pF |

## 6. VCR: Rmos range per corner

nfet_03v3_nvt, W/L = 2.2/0.8 um, source and drain at 0.45 V (vth 0.11 V with that body bias,
tt) *(sim, `napto fit`)*:

| VC [V] | Rmos tt [kohm] | Rmos ss | Rmos ff | fp tt (model) [MHz] |
|---|---|---|---|---|
| 0.6 | 25.9 | 41.0 | 17.5 | 4.4 |
| 0.9 | 4.50 | 5.18 | 3.94 | 25.3 |

The band 2-20 MHz needs Rmos from about 45 kohm to 5 kohm: VC = 0.55-0.85 V at tt, and the
top end at ss is 22.6 MHz at VC = 0.9 V. The input limit (21) with Vm = VC - VTh - 0.45 V is
about 0.3 V at the top and 0.1 V near 2 MHz: 60 mV input amplitude is inside it.

## 7. Noise, THD, area (estimates)

- Noise at 1 MHz: R1 || R2 = 8.85 kohm gives 12.1 nV/rtHz at OUT; the VCR adds
  sqrt(4kT Rmos) k R1/((1 + k)(R1 + R2)) below fp; the buffer's own 2 kT n/gm is under
  3 nV/rtHz. Estimate about 15 nV/rtHz; limit 40: confirmed. *(sim: 15.7 nV/rtHz at tt)*
- THD at 60 mV, 5 MHz: the IVB is linear to first order (section 2); the VCR sees a balanced
  2 Vy, so even orders cancel and the third order scales with (Vy/Vov)^2: at fp, Vy = 0.7 Vin
  = 42 mV against Vov = 0.2 V gives about 1 %. *(sim: 0.94 % tt, 1.9 % ss)* Confirmed.
- Supply current: 116 uA tt, 213 uA ff (27 C) against 250 uA: confirmed. At 85 C the
  weak-inversion current reaches 300-500 uA (section 1): the full corner set shows it.
- Area: FETs 2 x 800 x (0.35 + 0.58 + 0.5) um^2 = 2300 um^2, MiM 580 um^2, 30 resistor units
  of 2.7 x 14.4 um = 1170 um^2; x3 for routing, guard rings and the DNW ring: 0.012 mm^2
  against 0.02 mm^2: confirmed (measured from the layout once it exists).

## 8. The rows against the brief

| row | brief | decision | limit |
|---|---|---|---|
| supply | 0.9 V | confirmed; the supply every bench deck applied across the block's pins (V(VDD) - V(VSS)) is judged at the nominal conditions, and the full set's ±5 % supply corners are judged by every other row | = 0.9 V |
| fp_low, fp_high | 2 to 20 MHz | confirmed | fp_min <= 2, fp_max >= 20 MHz |
| gain_level | -9.5 dB ±0.5 dB | **not met** (section 4): the level is -20 log10(1 + m) and m = 2/(k x) is forced by the buffer's input capacitance; -9.5 dB needs x = 1, i.e. Cin << C, which the fT bound of section 4 forbids at 0.9 V in SKY130 for this topology and these levers (x <= 0.4 for any C that keeps RO/Rmos below the flatness floor). The design sets m = 6 (C = 1 pF): level -20 log10(7) = -16.9 dB. A window around -16.9 dB was used at the first milestone and is withdrawn: a limit never changes, so the row is judged at the brief's figure, fails, and stays in the unmet list (`make unmet`) with its figures and its recorded attempts | -10 .. -9 dB |
| gain_flatness | ±0.5 dB up to 3 fp | confirmed as written: section 4 shows the top of the band cannot meet it at ss and at low temperature, and the row stays and reports it | <= 0.5 dB |
| phase_fp | -90° ±5° | confirmed | <= 5° |
| thd | <= 3 % at 60 mV, 5 MHz | confirmed (at VC giving fp = 5 MHz) | <= 3 % |
| noise | <= 40 nV/rtHz at 1 MHz | confirmed (worst VC in band) | <= 40 |
| idd | <= 250 uA | confirmed | <= 250 uA |
| area | <= 0.02 mm² | confirmed (estimate until the layout) | <= 0.02 mm² |

The gain-flatness and phase rows are expected to fail at some corners: that is the honest
state of this topology at 0.9 V in SKY130, measured and reported by `napto check`, not hidden
by a moved limit. `napto size` (next issue) searches the space for the best compromise and
reports, with numbers, which rows no design in the space meets.

## After the milestone (no limit moved)

`napto size --trials 240 --seed 3` (issue 3) moved the sizes within the same topology and
unit counts (m = 6 stays): buffer 900/0.35 um (nf 18), VCR 3.25/0.9 um, MiM cell 24.2 um
(1.19 pF), resistor unit 8.5 um (R2 = 8.9 kohm). At tt, ss, ff the worst flatness went from
3.37 dB to 2.73 dB and the phase error at fp from 10.5 deg to 10.4 deg, with the current at
ff 240 uA; the search reports that no candidate in `blocks/apf/size.yaml` met the
flatness row at every corner (best worst-corner margin -1.2 dB), as section 4 predicts. The
level is set by m, which the sizing does not move; the row is judged at the brief's -10 .. -9 dB
and fails (the window the first milestone put around m = 6 is withdrawn).

## After extraction (layout, no limit moved)

The layout (`blocks/apf/layout/apf.tcl`, 79.7 x 81.8 um = 0.0065 mm2) is DRC clean on both
decks and LVS clean. Matching: the ratio m = R1/R2 sets the level, so the 24 R1 and 4 R2 units
are interleaved in one row with the R2 units at positions 4, 11, 18 and 25 of 1..28 (their
centroid is the row's centre) between two dummies. M1 and M2 set k; they cannot share a well
(M1's p-well is isolated, M2's is the substrate), so they are not interdigitated: they are the
same 18-finger device, side by side, in the same orientation, 11 um apart. Its extracted netlist keeps every row that passed (tuning range, level,
THD, noise, current, area) and worsens the two that already failed; `make datasheet` prints
the figures per corner and a budget of the loss by parasitic class. What the extraction taught:

- **Metal, not the substrate, must carry the return current.** A first draft left M2's source
  trunk short of its bus drop. LVS still matched (the p-taps join every VSS through the
  substrate), but the sources reached VSS through about 1 kohm of well and ring: flatness went
  to 8.5 dB. It is now a planted fault (`m2_source_drop_open_layout`) that only the extracted
  check catches.
- **The isolated p-well must be tied along the device, and its junction counted.** The
  p-well / deep n-well junction (770 um2, 0.29 pF at 0.45 V reverse bias, kit pw2dn law) sits
  on X; the well's own resistance (Magic: about 4.4 kohm/sq) lets M1's body lag X at high
  frequency, which is the "bulk on VSS" failure again (k = 0.82). M1's guard ring now carries
  metal on both long sides and the gate is tied to the drain strips inside the ring, so no gate
  wire has to cross the ring. The kit's diode model is not instantiated: in this ngspice its
  level-3 model draws about 60 uA from its anode to ground at 0.45 V reverse bias (34 uA of the
  buffer's current vanished into it); its capacitance law is used instead, and a test holds the
  law to the model's AC capacitance within 1 %.
- **What is left.** At tt the flatness goes from 0.86 to 1.9 dB and the phase error at fp from
  8.9 to 16 deg (short grid). Removing the extracted wiring capacitance alone brings them to
  1.0 dB and 11.6 deg; removing the wiring resistance alone to 1.6 dB and 13.5 deg; the
  junction alone costs about 0.1 dB and 1 deg. Doubling the finger count (shorter gates) did not
  help (2.0 dB, 16.4 deg), so poly gate resistance is not the lever. The remaining levers are a
  tighter floor plan around X and Y (their tracks already span only their own drops), and a
  sizing run on the extracted view.
- **The MiM is counted once.** The cap is one device; the extraction adds 53 fF between IN and
  Y (the met4 tab and the top plate's fringe over the bottom plate), of which the kit's
  perimeter term covers about 18 fF. The fit adds this wiring capacitance to C, so the model's
  pole 2/(C Rmos) sees the C the layout has (model fp error at tt: 8.3 % without, 4.4 % with).

## After the recorded design attempts (no limit moved)

`docs/apf-attempts.md` records the attempts on every failing row, each a netlist and size file
under `blocks/apf/attempts/`, with its figures at tt, ss and ff and its Monte Carlo. Where they
proved this page wrong, the table of section 5 says so; in short:

- **Flatness and phase are set by the buffer's fT, and fT is not fixed.** Forward body bias of
  M2 from a low-impedance bias raises the current density, a 375 um buffer carries the current of
  the 900 um one, and a lead MiM across R2 cancels the rest of the buffer's delay: phase at fp
  2.1/2.1/2.5 deg (the row met at tt, ss, ff), flatness 0.47/0.73/0.85 dB (A02).
- **The gain level is reachable alone, not with the other rows.** m = 2 with k x = 1 holds
  -9.2 .. -9.4 dB (A07), but at m = 2 the high-frequency error grows as (fp/fT) k^2/(k^2 - 1) and
  THD as (x Vin/Vov)^2: flatness 1.6-5.7 dB, THD 5-17 % (A04-A07).
- **The current needs a reference.** A replica loop on the well bias, driving BP through a native
  follower, keeps the section an all-pass at -40 C and the current under 250 uA at 18 of the 19
  conditions (A11); forward bias can only raise the current, so the hot corners need the buffer
  small enough and a reference that does not rise with temperature.
- **Matching is the VCR's threshold over the band's slope.** fp_match = sqrt(2) sigma_Vth
  |d ln fp/dVC|; the low end of the band sits in moderate inversion (about 17 /V), so 1 % there
  needs about 340 um2 of VCR. A fixed poly resistor across the VCR takes a share of the
  conductance at the low end (A16-A17, A20-A21: 0.81 % on the committed shape, 1.26 % on A02's);
  what is left is the R1/R2 chains' own mismatch.

