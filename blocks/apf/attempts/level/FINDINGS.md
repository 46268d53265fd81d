# APF section: attempts on the gain-level row (m ~ 2, k x ~ 1) at 0.9 V

Variants of the all-pass section built from sky130_fd_pr kit devices only, starting from
`blocks/apf/attempts/shape/apf_best` (M2 forward body biased at 0.36 V, M1 = M2 = 375/0.35 um,
C = 0.48 pF, m = 24/4 = 6, 61 fF lead MiM across R2), each measured with `napto check` at tt, ss,
ff (VC grid 0.45..0.9 V, 27 C, 0.9 V). Every attempt sets m = R1/R2 = 8/4 = 2.

| figure (tt / ss / ff) | apf_best (m = 6) | attempt 1 (M1 moderate inversion) | attempt 2 (k ~1.13, x ~0.9) | **attempt 3 (body-coupled M2, apf_level)** |
|---|---|---|---|---|
| gain level [dB] | -16.8 / -16.7 / -16.8 | -9.29 / no all-pass / -9.37 | no all-pass / no all-pass / -9.23 | **-9.36 / -9.22 / -9.43 (pass)** |
| flatness to 3 fp [dB] | 0.47 / 0.73 / 0.85 | 5.3 / - / 1.8 | - / - / 4.8 | 3.0 / 5.7 / 1.6 |
| phase error at fp [deg] | 2.1 / 2.1 / 2.5 | 15.5 / - / 4.8 | - / - / 20.0 | 10.7 / 17.9 / 6.2 |
| THD [%] | 0.9 / 1.4 / 0.7 | 10.2 / 14.2 / 7.9 | 13.7 / - / 8.9 | 9.5 / 17.1 / 5.3 |
| Idd [uA] | 149 / 90 / 248 | 105 / 83 / 136 | 42 / 31 / 61 | 74 / 41 / 130 |
| fp range [MHz] | 0.94-32 / 0.44-29 / 1.8-35 | 1.5-14.8 / - / 2.5-15.0 | - / - / 2.3-28.9 | 0.27-8.9 / 0.14-8.6 / 0.48-9.5 |
| area estimate [mm2] | 0.0078 | 0.0117 | 0.0063 | 0.0228 |

("-": no figure, because the section is not an all-pass at one or more VC in the band: its gain moves
more than 6 dB from the DC value below 3 fp.)

**Conclusion.** A DC gain inside -10 .. -9 dB is reachable: attempt 3 (`apf_level`) holds
-9.22 .. -9.43 dB at tt, ss and ff, with an all-pass response at every VC in the band. It is not
reachable *together with* flatness, phase and THD in this topology at 0.9 V. The best level design
misses flatness by 1.1-5.2 dB, phase by 1.2-12.9 deg and THD by 2.3-14.1 %, and fp_max (9.5 MHz)
and area (0.0228 mm2) with it. The three costs grow together as m falls from 6 to 2 (sections 1 and
5), and no sizing in the sweeps below brought any of them near its limit. The best compromise for
the whole specification therefore stays `apf_best` (m = 6, level -16.8 dB, every other CI row within
0.35 dB / 2.5 deg of passing). `apf_level` is the best compromise for the level row alone: of the
designs tried, it is the only one that is an all-pass at all three corners with m = 2.

## Files and how each was measured

| attempt | netlist | parameters |
|---|---|---|
| 1 M1 narrow and long (moderate inversion), k ~1.5 | `apf_l1_m1mi.spice` | `apf_l1_m1mi_params.spice` |
| 2 small buffer, moderate k ~1.13, x -> 0.9 | `apf_l2_bigc.spice` | `apf_l2_bigc_params.spice` |
| 3 M2's body AC-coupled to its gate, k ~1.13 (best for the level) | `apf_level.spice` | `apf_level_params.spice` |

Every table below is the output of

    cd /work/main && taskset -c 6,7 .venv/bin/napto check --block apf \
        --netlist blocks/apf/attempts/level/NAME.spice \
        --params blocks/apf/attempts/level/NAME_params.spice --corners tt,ss,ff

The `fp_match` row, which only `napto mc` judges, is left out. Netlist conventions are those of
`apf_best`: `.subckt apf VDD VSS IN VC OUT`, XM1 and XM2 (nfet_01v8_lvt), XM3 (nfet_03v3_nvt VCR),
XC1 (IN to Y), XC2 (lead MiM, X to OUT), chains XR1_1..8 and XR2_1..4 of res_high_po_1p41
units of length `apf_ru` = 8.5 um (m = 2), dummies XRD_1/2, and M2's bulk on node BP (its own
isolated p-well). M1 is sized by `apf_wb1`, `apf_lb1` and `apf_nfb1`. The BP divider is XRB_1..n,
and in attempt 3 it is built from res_xhigh_po_0p35 units, with XCB as the Y-BP coupling MiM.
Scratch sweeps (`build/attempts_level/`) call the same characterisation as `napto check`, and
their figures are identical to the command's. Operating points (k = gm2 / (gm1 + gds1 + gds2),
RO = 1 / (gm1 + gds1 + gds2), gm/Id) were read from ngspice at VC = 0.7 V. The inversion
coefficient IC is estimated from gm n UT / Id = 2 / (1 + sqrt(1 + 4 IC)), with n = 1 + gmb/gm.

## 1. What the level asks of the buffer (hand analysis)

The level is -20 log10(1 + m) (plus a small lift from X's DC resistance RO/(1 + k) against R2).
The window -10 .. -9 dB needs 1.82 <= m <= 2.16, and the all-pass condition k m x = 2 then needs
k x = 0.93 .. 1.10, with k x = 1 at m = 2. In `apf_best` (op, tt) both FETs sit at IC = 0.6
(gm/Id = 23.0 / 21.8 /V) and k = 0.918 / 0.915 / 0.923 (tt/ss/ff). k x = 1 is therefore out of
reach for any C: x = C / (C + Cin) < 1.

The price of k x = 1 is the high-frequency error of hand analysis section 4. With x = 1/k
(m = 2):

    RO/Rmos(fp) = (fp/fT) * k / ((1 - x)(1 + k)) = (fp/fT) * k^2 / (k^2 - 1)

At m = 6 (`apf_best`, x = 0.36) the same factor is k (1 + 1/a)/(1 + k) = 0.75. At m = 2 it is
k^2/(k^2 - 1): 2.8 at k = 1.25, 1.96 at k = 1.43 and 1.35 at k = 1.9. It exceeds 1 at every k, so
even an unlimited k with an unchanged fT leaves 1.3x the error of m = 6. In practice the fT falls
too, because every lever that raises k lowers M2's current density (sections 2-4).

Figure of merit FOM = fT_int (k^2 - 1)/k^2, with fT_int = gm2 / (2 pi cgg2) from the op and the
error proportional to 1/FOM. `apf_best` at m = 6 has fT_int = 800 MHz, equivalent to
800/0.75 = 1070 MHz. The M1-narrowing sweep (M2 375/0.35 um, tt) gave:

| M1 W/L [um], BP | V(X) [V] | M2 current [uA] | k tt / ss / ff | fT_int tt [MHz] | FOM tt / ss / ff [MHz] |
|---|---|---|---|---|---|
| 375/0.35, 0.36 V (apf_best) | 0.413 | 132 | 0.92 / 0.92 / 0.93 | 800 | - (k < 1) |
| 40/0.35, 0.36 V | 0.365 | 41 | 1.13 / 1.15 / 1.16 | - | - |
| 20/1.0, 0.36 V | 0.346 | 28 | 1.57 / 1.52 / 1.68 | 199 | 118 / 77 / 185 |
| 20/1.0, 0.45 V (1:1) | 0.332 | 35 | 1.59 / 1.51 / 1.72 | 228 | 138 / 88 / 215 |
| 20/1.0, 0.53 V (2:3) | 0.318 | 43 | 1.61 / 1.51 / 1.76 | 254 | 156 / 99 / 241 |
| 20/2.0, 0.53 V | 0.308 | 35 | 1.99 / 1.85 / 2.17 | 210 | 157 / 109 / 221 |
| 10/1.0, 0.36 V | 0.331 | 20 | 1.87 / 1.86 / 1.97 | 144 | 103 / 72 / 150 |
| 10/2.0, 0.36 V | 0.324 | 17 | 2.36 / 2.32 / 2.50 | 124 | 102 / 74 / 138 |
| 5/2.0, 0.36 V | 0.310 | 12 | 3.13 / 3.22 / 3.20 | 91 | 82 / 63 / 105 |
| 10/4.0, 0.36 V | 0.315 | 13 | 3.16 / 3.11 / 3.29 | 100 | 90 / 70 / 115 |

k > 1 is easy to reach once M1 leaves weak inversion: 20/1.0 um gives k = 1.6, and 4/1.0 gives
k = 2.6 (IC1 = 3.1). Each step costs M2 a factor 2-10 in current density, because M1's extra
overdrive (50-100 mV) is taken from V(X) = Vgs2. At best the FOM reaches 150-240 MHz, 4.5-7x
below `apf_best`'s 1070: the error that the lead capacitor has to cancel is 4.5-7x larger. It also
differs by ±35 % between ss and ff, where `apf_best` cancels a ±30 % spread of a 7x smaller error
and leaves 0.4-0.85 dB.

Two further costs come with a k made from a difference in inversion level:

- **k spread with process.** At 20/1.0 um k is 1.51 / 1.68 / 1.76 (ss / tt / ff: ±8 %), against
  ±0.4 % for matched devices. The HF gain moves with k m x, and a ±3 % error in k m x is already
  0.5 dB of flatness.
- **THD.** Matched devices in the same (exponential) law give Vx = -Vy to first order (hand
  analysis section 2). With M1 in moderate inversion and M2 in weak inversion, the two laws differ
  and the buffer distorts. In addition, x -> 1/k makes Vy at fp about x/sqrt(2) of the input
  (30-40 mV of the 60 mV), and the VCR's third order grows as (Vy/Vov)^2.

## 2. Attempt 1: M1 narrow and long, in moderate inversion (`apf_l1_m1mi`)

**Idea.** M1 = 40/1.0 um against M2 = 750/0.35 um (W1 = W2/19, L1 about 3x), so that M1 runs at
IC 2-4 while M2 stays near IC 0.5. k = (gm/Id)2 / (gm/Id)1 > 1, and m = 2. BP is raised to 0.45 V
(1:1 divider of 2 x 10 um res_high_po_0p35 units) to give back part of M2's current density. L1 =
1 um also gives a 50 mV lower threshold than 0.35 um (reverse short-channel effect: vth1 = 0.482
against 0.532 V). C = 4.0 pF, lead MiM 6 um (73 fF), VCR 1.6/0.9 um.

**Hand analysis** (op, VC = 0.7 V, tt / ss / ff): V(X) = 0.330 / 0.337 / 0.322 V. M1 IC =
2.5 / 1.7 / 3.7 (gm/Id 15.2 / 17.2 / 13.3 /V, Vgs1 = 0.570 V against vth1 = 0.482 V). M2 IC =
0.46 / 0.42 / 0.50 (gm/Id 22.4). **k = 1.50 / 1.40 / 1.66** (±9 %) and RO = 990 / 1391 / 743 ohm,
against 318 ohm in `apf_best` at twice the current. With Cin about 1.6-2.0 pF (cgg2 = 1.10 pF plus
overlap and Miller), x = 4.0 / (4.0 + 1.8) = 0.69 and k m x = 2.07 (tt). The error factor is
k^2/(k^2 - 1) = 1.8 at fT_int = 230 MHz, about 6x that of `apf_best`.

**Sweep** (C, VCR width, lead MiM side; level / flatness / phase / THD at tt, ss, ff):

| C [pF], wr [um], CL side [um] | level [dB] | flatness [dB] | phase [deg] | THD [%] |
|---|---|---|---|---|
| 1.5-2.5, 0.6-1.0, none or 5.5 | ff only (-9.37) | ff 3.1-5.8 | ff 9.4-17 | 7-9.5 |
| 3.0, 1.6-2.4, 3 / 6 | ff only | ff 3.2-4.9 | ff 9.6-9.8 | 6.8-9.2 |
| 4.0, 1.6, 3.0 | ff only | ff 2.8 | ff 4.6 | 10.4 / 14.4 / 8.0 |
| **4.0, 1.6, 6.0 (recorded)** | **-9.29 / - / -9.37** | **5.3 / - / 1.8** | **15.5 / - / 4.8** | **10.2 / 14.2 / 7.9** |
| 4.0-5.0, 2.4, 3 / 6 | ff only | ff 2.2-4.1 | ff 6.2-7.4 | 9.8-11.3 |
| 5.0, 1.6, 3 / 6 | -9.29 / - / -9.37 | 4.1-5.0 / - / 1.3-1.6 | 11.8-12.3 / - / 5.4-5.6 | 11.5-11.7 / 16.2-16.4 / 8.8 |
| 2.5-5.0, VCR 0.6, no lead (per-VC look) | tt -9.29, ss -9.18, ff -9.37 where all-pass | tt 0.6-5.9, ss 2.9-5.9, ff 0.3-3.8 | - | - |

The per-VC look shows the mechanism. At a fixed C, flatness grows steadily with fp (ff, C = 3.5 pF:
0.27 dB at 2.3 MHz, 1.25 dB at 6.2 MHz). This is the RO/Rmos error growing as Rmos falls. ss (RO
1.4 kohm, fT_int 160 MHz) is not an all-pass at most VCs for C <= 4 pF. The fp range also shrinks:
the large C + Cin needs a wide VCR, and a wider VCR moves the tt/ss curves out of the all-pass
window.

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt       ss       ff       margin    result  
-------------  --------------------  ---------  -------  -------  -------  -------  --------  --------
supply         0.9 V                 = 0.9      V        0.9      0.9      0.9      +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      1.534    FAILED*  2.45 !   -0.45     FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      14.8 !   FAILED*  14.98 !  -5.2      FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -9.293   FAILED*  -9.366   +0.293    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       5.322 !  FAILED*  1.769 !  -4.82     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      15.54 !  FAILED*  4.778    -10.5     FAIL    
thd            <= 3 %                <= 3       %        10.23 !  14.18 !  7.89 !   -11.2     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  12.8     FAILED*  12.63    +27.2     FAIL    
idd            <= 250 uA             <= 250     uA       104.8    82.7     136.3    +114      pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01172  0.01172  0.01172  +0.00828  pass    
```

(ss: at 10 of the 19 VCs the gain moves 6.5 dB from its DC value below 3 fp, so there is no figure.)

**Not kept.** The level is in the window wherever the response is an all-pass (-9.29 / -9.37 dB),
but the response is not an all-pass at ss. THD is 8-14 % at every corner, from the mismatched
device laws. Flatness fails by up to 4.8 dB and phase by up to 10.5 deg, and fp_max is 15 MHz.

## 3. Attempt 2: moderate k (~1.13) and a large C against Cin, x -> 0.9 (`apf_l2_bigc`)

**Idea.** The smallest k > 1 that still has a usable x: M1 = 30/0.35 um against M2 = 190/0.35 um
(a half-size `apf_best` buffer, W1 = W2/6). This gives k about 1.13 with a small spread, with M1
at IC about 0.8 (near weak inversion, so the laws differ less). m = 2 then needs x = 0.88, i.e.
C = 7 Cin. The buffer is halved so that C stays at 2-4 pF. BP = 0.36 V from `apf_best`'s 3:2
divider, lead MiM 5.5 um.

**Hand analysis** (op, VC = 0.7 V, tt / ss / ff): V(X) = 0.374 / 0.377 / 0.373 V. M1 IC =
0.82 / 0.66 / 1.07 (gm/Id 21.4 / 22.5 / 19.9). M2 IC = 0.50 / 0.44 / 0.56. **k = 1.13 / 1.18 /
1.14**, RO = 1.78 / 3.14 / 1.08 kohm. Cin is about 0.35 pF (cgg2 = 0.28 pF plus overlap and
Miller), so C = 2.0 pF gives x = 0.85 and k m x = 1.92 (tt). The error factor is
k^2/(k^2 - 1) = 4.6. The buffer carries only 25 uA (tt), so the fixed capacitances at X and OUT (the
lead MiM, 50 fF load, R-chain parasitics) are no longer small against what it drives, and RO is
20 % of R2 (8.9 kohm).

**Sweep** (M1 20 or 30 um, C 2-4 pF, VCR 1.2 or 2.0 um, all with lead 5.5 um): only ff is ever an
all-pass. W1 = 20 um: THD 10-24 %, ff flatness 5.9 dB at C = 4 pF. W1 = 30 um: ff flatness
4.8-5.2 dB, phase 20-21.5 deg, THD 8.9-13.7 %. tt and ss are not an all-pass at any VC for
C <= 4 pF: the gain moves 6.0-6.1 dB from DC, and the larger C that would bring x to 0.9 also
makes the error factor grow as 1/(1 - x).

**Result (tt/ss/ff), recorded point W1 = 30 um, C = 2.0 pF, VCR 1.2 um:**

```
row            brief                 limit      unit     tt        ss        ff        margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      FAILED*   FAILED*   2.263 !   -0.263   FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      FAILED*   FAILED*   28.86     +8.86    FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       FAILED*   FAILED*   -9.229    +0.229   FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       FAILED*   FAILED*   4.832 !   -4.33    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      FAILED*   FAILED*   20.04 !   -15      FAIL    
thd            <= 3 %                <= 3       %        13.67 !   FAILED*   8.911 !   -10.7    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  FAILED*   FAILED*   14.1      +25.9    FAIL    
idd            <= 250 uA             <= 250     uA       41.67     30.57     60.68     +189     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.006266  0.006266  0.006266  +0.0137  pass    
```

**Not kept.** It is an all-pass at ff only (level -9.23 dB there). It shows that x -> 1 with a
small k > 1 costs more than it gives: the error factor 1/(1 - x) grows faster than the level
improves, and THD (8.9-13.7 %) fails because Vy ~ x Vin grows and M1 is still not matched to M2.

## 4. Attempt 3: M2's body AC-coupled to its gate (`apf_level`, best for the level)

**Idea.** Take the k > 1 from M2's body transconductance instead of from an inversion-level
difference. M1 and M2 stay matched (190/0.35 um each, both at IC 0.6, the same law: linear and
corner-stable to first order). A MiM XCB (side 30 um, about 1.9 pF) from Y to BP makes M2's
p-well follow its gate above a low corner frequency. M2 then responds with gm2 + r gmb2, where r is
the capacitive ratio at BP, and k = 0.924 (1 + r gmb2/gm2). gmb2/gm2 = n - 1 = 0.25 at every
corner, so this k holds across process as well as the matched k does. BP's DC (forward body bias)
comes from a high-resistance divider of 4 x 350 um res_xhigh_po_0p35 units (2:2, about 1.7 Mohm
per pair, Rth about 1 Mohm, 0.2 uA; BP = 0.40 V after the junction current), so the coupling pole
sits near 1/(2 pi 1 Mohm 2 pF) = 80 kHz.

**Hand analysis** (op, VC = 0.7 V, tt / ss / ff): V(X) = 0.409 / 0.408 / 0.409 V, BP = 0.401 V.
M1 IC = 0.62 / 0.53 / 0.75 and M2 IC = 0.64 / 0.56 / 0.75 (gm/Id 21.4 / 22.0 / 20.7).
k(DC) = 0.924 / 0.931 / 0.924, RO = 569 / 990 / 339 ohm. BP sees cbs2 + cbd2 (1 + k) = 112 + 127 fF
against XCB (1.9 pF, plus cgb2 = 71 fF that is now bootstrapped), so r = 0.89 and
**k(HF) = 0.924 (1 + 0.89 x 0.25) = 1.13** (±1 % over tt/ss/ff). The coupling adds about 0.21 pF
(XCB in series with BP's junctions) to the load at Y, so Cin is about 0.55 pF. C = 6.0 pF gives
x = 0.92 and k m x = 2.07. The error factor k (1 + 1/a)/(1 + k) = 1.13 x 12/2.13 = 6.4, 8.5x that
of `apf_best` at the same fT: C/Cin = 11 is what the level costs when k is only 1.13.

**Sweeps** (level / flatness / phase / THD at tt, ss, ff):

| variant | level [dB] | flatness [dB] | phase [deg] | THD [%] | fp [MHz] |
|---|---|---|---|---|---|
| M1 100/0.35 against M2 375 (k(DC) 1.02, k(HF) ~1.25), C 2-4 pF, XCB 20/30 um, 2 x 175 um divider | ff only, or tt and ff (-9.36 / - / -9.43) | tt 5.4, ff 2.5-5.5 | 10-85 | 4.6-11 | - |
| M1 150/0.35 against M2 375, C 3-4 pF | tt and ff at best | 5.1-5.3 / - / 2.6-3.7 | 81-85 (the BP pole is read as fp's pole) | 3.2-9.3 | - |
| matched 190/0.35, 2 x 350 um divider, C 3.0 / 4.5 pF, XCB 20/30 um | tt and ff | 3.4-4.6 / - / 1.9-2.7 | 12-16 / - / 7.7-11.6 | 5.6-7.6 / 10.4-13.8 / 3.1-4.2 | max 12-18 |
| **matched 190/0.35, C 6.0 pF, XCB 30 um (recorded)** | **-9.36 / -9.22 / -9.43** | **3.0 / 5.7 / 1.6** | **10.7 / 17.9 / 6.2** | **9.5 / 17.1 / 5.3** | **0.27-8.9** |
| same, C 6.0 pF, XCB 20 um | tt and ff | 3.4 / - / 1.9 | 12.2 / - / 7.6 | 9.5 / 17.2 / 5.3 | max 9.1 |
| 1:1 divider (2 x 300 um), C 5-6 pF, VCR 3.5-5 um (to lift fp_max), lead 5.5 / 8 um | tt and ff | 2.5-5.2 / - / 0.77-2.5 | 16-85 | 7.5-8.8 / 13.4-15.9 / 4.2-4.9 | max 22-42 |

A lower-resistance divider (1:1, Rth about 0.85 Mohm, or 2 x 175 um) moves the BP coupling pole
up into the phase fit's window (0.05-10 fp). The fit then reads it as the dominant pole, and the
phase row shows 60-85 deg. Widening the VCR to bring fp_max above 20 MHz makes the top of the band
not an all-pass at ss, because the RO/Rmos error grows with fp. With the larger lead MiM (8 um,
130 fF) ff flatness falls to 0.77 dB, but tt stays at 2.5 dB and ss is not an all-pass.

**Result (tt/ss/ff):**

```
row            brief                 limit      unit     tt         ss         ff         margin    result  
-------------  --------------------  ---------  -------  ---------  ---------  ---------  --------  --------
supply         0.9 V                 = 0.9      V        0.9        0.9        0.9        +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.2665     0.143      0.4842     +1.52     pass    
fp_high        2 to 20 MHz           >= 20      MHz      8.867 !    8.572 !    9.545 !    -11.4     FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -9.355     -9.22      -9.43      +0.22     pass    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       3.008 !    5.666 !    1.555 !    -5.17     FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      10.68 !    17.89 !    6.247 !    -12.9     FAIL    
thd            <= 3 %                <= 3       %        9.478 !    17.13 !    5.263 !    -14.1     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  11.55      11.7       11.44      +28.3     pass    
idd            <= 250 uA             <= 250     uA       74.3       41.25      130.2      +120      pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.02275 !  0.02275 !  0.02275 !  -0.00275  FAIL    
```

**Kept as `apf_level`** (best for the level): the level row passes at tt, ss and ff (-9.22 ..
-9.43 dB, margin 0.22 dB), noise passes (11.6 nV/rtHz) and Idd passes (130 uA at ff). It is the
only m = 2 design tried that is an all-pass at every VC of the three corners. It fails
flatness (3.0 / 5.7 / 1.6 dB), phase (10.7 / 17.9 / 6.2 deg), THD (9.5 / 17.1 / 5.3 %), fp_max
(8.6-9.5 MHz: the 6 pF C needs a VCR about 2.5x wider, which breaks ss) and area (0.0228 mm2:
C = 6 pF, XCB 1.9 pF and 1400 um of xhigh_po resistor). The layout would also add the isolated
p-well/deep-n-well junction of M2 (a few hundred fF from BP to VDD, not in the schematic model) to
BP's load, which lowers r and therefore k(HF). A high-impedance BP also drifts with the junction
current at 85 C. Neither is in the CI figures above.

## 5. Reachability of -10 .. -9 dB at 0.9 V, and the best compromise

- **The level itself is reachable.** m = 8/4 = 2 gives -9.22 .. -9.43 dB wherever the response is
  an all-pass (all three attempts). The RO/(1 + k) lift against R2 puts it about 0.2 dB above
  -20 log10(3). The all-pass condition k x = 1 can also be met: k = 1.13 .. 2.6 is available from
  M1's inversion level (attempt 1, table of section 1) or from M2's body (attempt 3).
- **The other rows are not reachable with it.** For m = 2 the high-frequency error that sets
  flatness and phase is (fp/fT) k^2/(k^2 - 1). In apf_best it is (fp/fT) 0.75. Every lever that
  raises k lowers fT (M1 in moderate inversion takes 50-100 mV from Vgs2: fT_int 800 -> 90-250 MHz,
  FOM 4.5-12x worse). The lever that keeps fT (body coupling) gives only k = 1.13, which needs
  x = 0.9, i.e. an error factor 1/(1 - x) = 10. The recorded designs miss flatness by 1.1-5.2 dB
  and phase by 1.2-12.9 deg, against 0.35 dB / 0 deg for apf_best.
- **THD is a separate wall.** The VCR's third order grows as (Vy/Vov)^2 with Vy ~ x Vin / sqrt(2).
  x = 0.7-0.9 at m = 2 against 0.36 at m = 6 is 4-6x the THD (apf_best 0.9 / 1.4 / 0.7 % ->
  5-17 %), and mismatched device laws (attempts 1-2) add more. No m = 2 point in the sweeps came
  below 3 % at ss (best 9.2 %).
- **fp range.** At m = 2, C + Cin is 3-10x larger, so Rmos must be 3-10x smaller at 20 MHz. The
  wider VCR this needs puts the top of the band where the error is largest, so fp_max >= 20 MHz and
  an all-pass at ss were not met together in any sweep.

**Best compromise.** For the specification as a whole, `blocks/apf/attempts/shape/apf_best`
(m = 6) stays the best: it fails the level by 6.8 dB but passes phase, THD, Idd, fp range, noise
and area, and misses flatness by 0.35 dB. For the level row, `apf_level` (m = 2, M2 body-coupled)
is the only design tried that is an all-pass at tt, ss and ff inside -10 .. -9 dB. Its cost is
flatness 5.7 dB, phase 17.9 deg, THD 17 %, fp_max 8.6 MHz and area 0.0228 mm2 at the worst corner.
Intermediate m (3-4: -12 .. -14 dB) trades along the same line (shape attempt 3: m = 3, -11.9 dB,
ss flatness 3.7 dB, THD 5.2 %). Holding -9.5 dB together with the other rows needs a buffer with
fT several times higher at the same current, or k > 1 without a loss of current density (e.g.
strong inversion at a higher supply, as in the paper's 90 nm design with RO = 146 ohm). At 0.9 V in
SKY130 this topology does not provide it.
