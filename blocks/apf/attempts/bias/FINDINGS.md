# apf: a well-bias generator that holds the buffer's current

The inverting buffer of the all-pass section (M1 over M2, both nfet_01v8_lvt, self-biased at
V(Y) = V(X) through the VCR) has no current reference: its current is set by the two thresholds
alone, 9.8 uA (ss, -40 C) to 560 uA (ff, 85 C) at W = 900/0.35 um. This folder adds an on-chip
generator that drives the isolated p-well (deep n-well) of the buffer, node BP, with forward body
bias, and compares three ways of using it:

| idea | netlist | sizes | what is new |
|---|---|---|---|
| A | `apf_bias.spice` | `apf_bias_params.spice` | M2 alone in well BP; M1 = M2 = 300/0.35 um; replica + resistor reference, one-stage loop |
| B | `apf_bias.spice` | `apf_bias_params_narrowm1.spice` | as A with M1 narrower than M2 (150 / 600 um) |
| **C (recommended)** | `apf_bias_m1bp.spice` | `apf_bias_params_m1bp.spice` | M1 **and** M2 in the well BP (M1's bulk on BP instead of X); same generator |

Every device of the generator is a kit device (nfet_01v8_lvt, pfet_01v8_lvt, res_high_po_0p35,
cap_mim_m3_1); no ideal element is inside the subcircuit. The netlists keep `.subckt apf VDD VSS IN
VC OUT`, XM1, XM2, XM3, the chains XR1_n / XR2_n and XC1; they are written by `make_netlist.py`
from the block's netlist.

## 1. The generator (all ideas)

```
VDD ─┬──────────────┬────────────────┬──────────────
     │ XMR1 (W/N)   │ XMPR  ┌─G      │ XMPO
     │ g=d=VDD      │ diode │        │ (mirror of Iref)
     XR ◄─ bulk(A)  G───────┘        BP ───┬──────── to the bulk of XM2 (A, B) or XM1 + XM2 (C)
     │ XMR2 (W/N)   │                │     │
     │ g=d=XR,b=BP  XRB_1..8         XMN   XCB (MiM, 40 x 40 um, 3.2 pF)
VSS ─┴──────────────┴ (res_high_po)  │ g=XR, b=BP
                                     VSS
```

* **Replica**: XMR1 / XMR2 are the buffer at 1/N = 1/100 of the width (3 um, same L). XMR2's gate is
  tied to its drain XR, as the VCR ties Y to X at DC, and its bulk is BP: the replica carries
  I_buffer/N and follows every threshold, temperature and supply change of the buffer.
* **Sense**: XMN (same size as XMR2, gate XR, bulk BP) copies the replica current and draws it from BP.
* **Reference**: Iref = (VDD - Vsg(XMPR))/R, R = 8 x 40 um of res_high_po_0p35 (about 370 kohm),
  mirrored 1:1 into BP by XMPO.
* **Loop**: BP itself is the high-impedance comparison node. If the replica carries less than Iref,
  XMPO wins, BP rises, the forward body bias lowers the thresholds in the well and the current rises
  until XMN carries Iref. One gain stage, one dominant pole at BP: no separate amplifier and no
  start-up circuit (the replica stack and the PMOS/resistor reference conduct from any state).
* **Self-limit of the forward bias**: BP can rise only until the well junctions take the whole
  reference (about 1 uA). The bias therefore stops by itself near 0.5 V at 27 C, near 0.35 V at
  85 C and near 0.6-0.67 V at -40 C, where the junction is still nA. A hard clamp at 0.5 V at -40 C
  would halve the cold currents (section 2); it is not fitted.
* Bias current: about 3 x Iref = 2-4 uA (replica + reference + mirror).

## 2. Hand analysis: what the well can and cannot do

Both buffer devices work in weak inversion. With slopes s = gm/I of M1 (s1) and M2 (s2), lowering M2's
threshold by dV raises the stack current by exp(dV s1 s2/(s1+s2)) = exp(dV/(2 n Ut)) when both are
in weak inversion: only half of the threshold shift reaches the current, because X falls and
takes M1's Vgs down with it. Simulated (stack alone, W1 = W2 = 400 um, bench
`bench_stack_char.spice`): BP 0 -> 0.5 V multiplies the current by 6.1 at -40 C, 3.6 at
27 C and 2.7 at 85 C (tt). So:

1. **Forward bias can only raise the current.** The hottest, fastest condition (sf or ff at 85 C) runs
   at BP = 0, so the buffer must be small enough that its *unbiased* current there stays under the
   limit: with M1 = M2, W <= 308 um (sf, 85 C: 311 uA at W = 400). W = 300 um is used (M2's range
   300-900 um allows it).
2. **The cold end is set by how much bias the well can take.** With W = 300 um and BP = 0.5 V the
   stack reaches only 16 uA (fs, -40 C), 22 uA (ss), 46 uA (tt). The natural spread of 108:1 over the
   15 process/temperature conditions shrinks to about 7:1 (idea A): better than 57:1, not constant.
3. **Narrowing M1 (idea B) does not help here.** The current goes as sqrt(W1 W2) in weak inversion;
   M1 at W2/4 or W2/10 is still in weak inversion at Vgs = 0.45-0.5 V, so gm2/gm1 stays near 1
   (k = 0.96-1.14), the temperature ratio of the stack stays 14.7:1 (-40 to 85 C, same as W1 = W2),
   and M1's smaller slope s1 makes the body bias of M2 *less* effective. B only moves X down 30 mV.
4. **Both devices in the well (idea C) doubles the lever.** With M1's bulk on BP too, the well lowers
   both thresholds: exp(dV/(n Ut)) instead of exp(dV/(2 n Ut)), and, better, at hot corners, where BP
   settles near 0.05-0.3 V while X is 0.41 V, M1's bulk sits *below* its source: a **reverse** body
   bias of M1 that cuts the current. The one well pulls the current up when cold and down when hot.
   Cost: M1's bulk is no longer its source, so the conductance into X is gm1 + gmb1 and k falls from
   0.96 to about 0.8 in AC (the op table's k = gm2/gm1 leaves gmb1 out); m is re-tuned for it
   (R1 = 16 units instead of 13).
5. **The all-pass has to be re-tuned for a 300 um buffer.** Cin falls about 3x, so x = C/(C + Cin)
   rises; to keep C + Cin (the fp range) the MiM C grows (apf_cw 24.2 -> 34.7 um) and m falls
   (R1 = 13 units for A/B, 16 for C; R2 keeps 4). Both help the gain-level row (-12.4 / -13.8 dB
   against -16.8 dB), and the higher current density raises the buffer's fT (same current, a third
   of the capacitance), which is what limits flatness.
6. **Well AC ground.** The gate-bulk capacitance of M2 (about 0.2 pF at 300 um in weak inversion)
   and its drain junction couple the signal into BP. With a 0.8 pF MiM the loop's low-frequency
   impedance at BP (about 100 kohm) made a pole-zero doublet near 1-2 MHz and the phase-at-fp row
   read 60-75 degrees; a 3.2 pF MiM (40 x 40 um) moves the doublet down and makes it small (-33 dB
   coupling): phase error 6.3 deg at tt for A, against 8.5 deg for the block as it is.

Sensitivity to the junction current: the junction current Ij at BP is supplied by XMPO, so an
increase of Ij takes the same current from XMN and the replica settles lower by Ij/Iref. Where Ij is
small against Iref (1 uA) the regulation is exact; where BP is at its self-limit (fs and ss, and
-40 C) doubling Ij moves the current by 10-22 %. Tables below: column "dIbuf Ij x2" (a bench current
source equal to the measured Ij added at BP).

Loop stability (hand): DC loop gain = (gmb_r/gm_r) gm_N R_BP, about 0.3 x 35 uS x 20 Mohm = 200;
unity-gain frequency (gmb_r/gm_r) gm_N /(2 pi C_BP) = 10 uS/(2 pi x 3.5 pF) = 0.5 MHz; the second
pole, at XR (1/gm_r = 28 kohm with about 30 fF), is near 190 MHz: phase margin about 90 degrees, a
one-pole loop. The transient (section 5) settles without overshoot.

## 3. Operating point, every condition (bench `bench_op.spice` via `run_op.sh`)

Ibuf: the buffer current (XM1); Idd: the section's supply current, bias included; RO =
1/(gm1 + gds1 + gds2); Ij: junction current leaving BP (XMPO current minus XMN current);
last two columns: shift of V(BP) and of Ibuf when Ij doubles. k = gm2/gm1 from the op point.

### Idea C (recommended): M1 and M2 in the well BP, W = 300/0.35 um each

| corner | T [C] | VDD [V] | Ibuf [uA] | Idd [uA] | V(BP) [V] | V(X) [V] | gm2 [mS] | gm1 [mS] | k | RO [ohm] | Ij(BP) [nA] | dV(BP) Ij x2 [mV] | dIbuf Ij x2 [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.9 | 72.0 | 73.8 | 0.528 | 0.401 | 1.89 | 2.00 | 0.944 | 481 | 2.66 | -0.55 | -0.39 |
| tt | 27 | 0.9 | 106.5 | 109.0 | 0.383 | 0.408 | 2.33 | 2.45 | 0.951 | 393 | 14.9 | -3.05 | -1.47 |
| tt | 85 | 0.9 | 135.5 | 138.7 | 0.244 | 0.412 | 2.59 | 2.70 | 0.960 | 357 | 31.1 | -6.27 | -2.31 |
| ss | -40 | 0.9 | 52.2 | 53.5 | 0.579 | 0.399 | 1.37 | 1.47 | 0.928 | 653 | 19.1 | -4.64 | -3.46 |
| ss | 27 | 0.9 | 79.2 | 81.2 | 0.440 | 0.406 | 1.74 | 1.84 | 0.942 | 523 | 81.7 | -15.66 | -7.78 |
| ss | 85 | 0.9 | 102.1 | 104.6 | 0.302 | 0.411 | 1.96 | 2.05 | 0.954 | 469 | 136 | -24.00 | -9.03 |
| ff | -40 | 0.9 | 89.1 | 91.4 | 0.458 | 0.405 | 2.35 | 2.46 | 0.958 | 392 | 0.177 | -0.03 | -0.02 |
| ff | 27 | 0.9 | 126.5 | 129.6 | 0.297 | 0.411 | 2.79 | 2.90 | 0.961 | 332 | 1.13 | -0.22 | -0.10 |
| ff | 85 | 0.9 | 160.8 | 164.5 | 0.152 | 0.414 | 3.08 | 3.19 | 0.967 | 302 | 2.9 | -0.56 | -0.19 |
| sf | -40 | 0.9 | 43.2 | 44.3 | 0.287 | 0.410 | 1.25 | 1.27 | 0.979 | 756 | -0.00122 | 0.00 | 0.00 |
| sf | 27 | 0.9 | 80.3 | 82.1 | 0.129 | 0.415 | 1.87 | 1.92 | 0.974 | 502 | 0.00408 | -0.00 | -0.00 |
| sf | 85 | 0.9 | 140.8 | 143.5 | 0.045 | 0.416 | 2.76 | 2.83 | 0.973 | 340 | -0.00332 | 0.00 | -0.00 |
| fs | -40 | 0.9 | 67.0 | 69.3 | 0.651 | 0.395 | 1.65 | 1.85 | 0.894 | 521 | 307 | -24.86 | -17.73 |
| fs | 27 | 0.9 | 83.5 | 86.4 | 0.499 | 0.404 | 1.79 | 1.93 | 0.928 | 500 | 477 | -40.34 | -19.51 |
| fs | 85 | 0.9 | 102.3 | 105.7 | 0.359 | 0.409 | 1.94 | 2.05 | 0.946 | 470 | 561 | -50.37 | -18.56 |
| tt | 27 | 0.855 | 83.8 | 86.0 | 0.430 | 0.386 | 1.85 | 1.94 | 0.951 | 495 | 61.2 | -11.53 | -5.77 |
| tt | 27 | 0.945 | 127.3 | 130.2 | 0.320 | 0.431 | 2.78 | 2.91 | 0.954 | 331 | 2.25 | -0.46 | -0.21 |

buffer current 43.2 .. 160.8 uA (ratio 3.72); supply current 44.3 .. 164.5 uA

### Idea A: M2 alone in the well BP, W = 300/0.35 um each

| corner | T [C] | VDD [V] | Ibuf [uA] | Idd [uA] | V(BP) [V] | V(X) [V] | gm2 [mS] | gm1 [mS] | k | RO [ohm] | Ij(BP) [nA] | dV(BP) Ij x2 [mV] | dIbuf Ij x2 [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.9 | 65.7 | 67.5 | 0.585 | 0.380 | 1.71 | 1.86 | 0.917 | 518 | 23.4 | -6.10 | -2.70 |
| tt | 27 | 0.9 | 108.2 | 110.8 | 0.370 | 0.412 | 2.37 | 2.48 | 0.956 | 388 | 10.1 | -3.27 | -0.89 |
| tt | 85 | 0.9 | 150.1 | 153.3 | 0.152 | 0.436 | 2.88 | 2.92 | 0.984 | 329 | 3.07 | -1.03 | -0.20 |
| ss | -40 | 0.9 | 39.0 | 40.2 | 0.624 | 0.373 | 1.03 | 1.15 | 0.899 | 841 | 106 | -23.27 | -10.91 |
| ss | 27 | 0.9 | 75.6 | 77.5 | 0.448 | 0.402 | 1.66 | 1.77 | 0.937 | 544 | 105 | -24.90 | -7.18 |
| ss | 85 | 0.9 | 115.3 | 117.9 | 0.271 | 0.423 | 2.20 | 2.28 | 0.967 | 422 | 62.4 | -18.29 | -3.80 |
| ff | -40 | 0.9 | 86.9 | 89.2 | 0.486 | 0.396 | 2.29 | 2.41 | 0.949 | 399 | 0.535 | -0.15 | -0.06 |
| ff | 27 | 0.9 | 133.7 | 136.8 | 0.228 | 0.428 | 2.96 | 3.03 | 0.978 | 318 | 0.144 | -0.05 | -0.01 |
| ff | 85 | 0.9 | 206.3 | 210.4 | 0.057 | 0.445 | 3.92 | 3.94 | 0.995 | 244 | 0.18 | -0.02 | -0.00 |
| sf | -40 | 0.9 | 46.8 | 47.9 | 0.214 | 0.429 | 1.34 | 1.36 | 0.988 | 710 | -0.000461 | -0.00 | 0.00 |
| sf | 27 | 0.9 | 114.2 | 116.3 | 0.038 | 0.447 | 2.60 | 2.61 | 0.997 | 369 | -0.00132 | 0.00 | -0.00 |
| sf | 85 | 0.9 | 242.7 | 246.3 | 0.023 | 0.448 | 4.55 | 4.56 | 0.998 | 211 | 0.0132 | -0.00 | -0.00 |
| fs | -40 | 0.9 | 35.1 | 37.2 | 0.667 | 0.365 | 0.91 | 1.04 | 0.868 | 923 | 551 | -44.84 | -21.14 |
| fs | 27 | 0.9 | 69.5 | 72.2 | 0.505 | 0.394 | 1.50 | 1.64 | 0.918 | 588 | 578 | -55.13 | -16.06 |
| fs | 85 | 0.9 | 110.7 | 114.2 | 0.354 | 0.414 | 2.09 | 2.19 | 0.951 | 438 | 504 | -56.37 | -11.89 |
| tt | 27 | 0.855 | 79.3 | 81.4 | 0.443 | 0.380 | 1.75 | 1.85 | 0.944 | 519 | 90.1 | -21.03 | -6.09 |
| tt | 27 | 0.945 | 134.0 | 137.0 | 0.253 | 0.448 | 2.94 | 3.03 | 0.971 | 319 | 0.305 | -0.10 | -0.02 |

buffer current 35.1 .. 242.7 uA (ratio 6.91); supply current 37.2 .. 246.3 uA

### Idea B: M1 narrower (150 um), M2 600 um, M2 in the well BP

| corner | T [C] | VDD [V] | Ibuf [uA] | Idd [uA] | V(BP) [V] | V(X) [V] | gm2 [mS] | gm1 [mS] | k | RO [ohm] | Ij(BP) [nA] | dV(BP) Ij x2 [mV] | dIbuf Ij x2 [%] |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.9 | 64.4 | 66.1 | 0.576 | 0.356 | 1.74 | 1.72 | 1.014 | 558 | 26.4 | -6.55 | -2.96 |
| tt | 27 | 0.9 | 103.3 | 105.8 | 0.353 | 0.384 | 2.37 | 2.25 | 1.052 | 427 | 9.58 | -3.03 | -0.83 |
| tt | 85 | 0.9 | 143.0 | 146.3 | 0.134 | 0.402 | 2.87 | 2.64 | 1.086 | 363 | 2.98 | -0.92 | -0.18 |
| ss | -40 | 0.9 | 38.2 | 39.4 | 0.614 | 0.350 | 1.06 | 1.07 | 0.993 | 902 | 113 | -23.74 | -11.51 |
| ss | 27 | 0.9 | 72.8 | 74.7 | 0.433 | 0.374 | 1.67 | 1.63 | 1.022 | 590 | 104 | -24.14 | -7.12 |
| ss | 85 | 0.9 | 109.9 | 112.5 | 0.251 | 0.391 | 2.19 | 2.08 | 1.056 | 462 | 59.4 | -16.94 | -3.58 |
| ff | -40 | 0.9 | 84.5 | 86.8 | 0.479 | 0.371 | 2.33 | 2.21 | 1.057 | 435 | 0.63 | -0.17 | -0.07 |
| ff | 27 | 0.9 | 127.2 | 130.3 | 0.212 | 0.399 | 2.96 | 2.72 | 1.087 | 353 | 0.139 | -0.04 | -0.01 |
| ff | 85 | 0.9 | 199.5 | 203.6 | 0.049 | 0.410 | 3.98 | 3.56 | 1.118 | 270 | 0.187 | -0.01 | -0.00 |
| sf | -40 | 0.9 | 45.6 | 46.7 | 0.211 | 0.406 | 1.39 | 1.26 | 1.103 | 765 | -0.000422 | 0.00 | 0.00 |
| sf | 27 | 0.9 | 111.2 | 113.4 | 0.035 | 0.417 | 2.66 | 2.41 | 1.106 | 399 | -0.00124 | 0.00 | -0.00 |
| sf | 85 | 0.9 | 235.7 | 239.3 | 0.020 | 0.412 | 4.67 | 4.09 | 1.141 | 235 | -0.00882 | 0.00 | 0.00 |
| fs | -40 | 0.9 | 34.6 | 36.7 | 0.656 | 0.341 | 0.94 | 0.98 | 0.959 | 983 | 561 | -45.09 | -22.19 |
| fs | 27 | 0.9 | 67.2 | 70.0 | 0.490 | 0.366 | 1.52 | 1.52 | 0.998 | 633 | 575 | -54.12 | -16.21 |
| fs | 85 | 0.9 | 106.2 | 109.7 | 0.336 | 0.381 | 2.08 | 2.02 | 1.034 | 476 | 492 | -54.27 | -11.70 |
| tt | 27 | 0.855 | 75.9 | 78.1 | 0.426 | 0.352 | 1.75 | 1.70 | 1.030 | 565 | 84.7 | -19.65 | -5.81 |
| tt | 27 | 0.945 | 128.7 | 131.6 | 0.241 | 0.419 | 2.96 | 2.74 | 1.081 | 351 | 0.332 | -0.11 | -0.03 |

buffer current 34.6 .. 235.7 uA (ratio 6.81); supply current 36.7 .. 239.3 uA

For comparison, the block as it is (bulk of M2 on VSS, W = 900 um) runs 9.8 uA (ss, -40 C) to
560 uA (ff, 85 C): spread 57:1 over its full set, and 108:1 at W = 400 um over the 15 conditions above.

## 4. The section at the full condition set (`napto check --full`)

Idea C, well bias on M1 and M2:

```
row            brief                 limit      unit     tt        ss        ff        sf       fs       ll        hh        hl        lh        tt@-40C  tt@85C    ss@-40C  ss@85C    ff@-40C   ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result  
-------------  --------------------  ---------  -------  --------  --------  --------  -------  -------  --------  --------  --------  --------  -------  --------  -------  --------  --------  --------  ---------  ---------  -------------  --------------  --------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9      0.9      0.9       0.9       0.9       0.9       0.9      0.9       0.9      0.9       0.9       0.9       n/a        n/a        n/a            n/a             +0        pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.7198    0.3851    1.251     2.047 !  0.1834   0.8219    0.6369    0.8008    0.6534    0.1411   1.614     FAILED*  1.015     0.315     2.423 !   1.23       0.3926     1.544          0.1364          -0.423    FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      25.29     23.95     27.15     30.35    22.32    28.5      22.66     28.23     22.83     34.43    21.31     FAILED*  19.98 !   36.19     22.92     28.42      22.97      22.56          32.06           -0.0202   FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -13.83 !  -13.79 !  -13.86 !  -13.8 !  -13.8 !  -13.82 !  -13.84 !  -13.84 !  -13.82 !  -13.8 !  -13.85 !  FAILED*  -13.81 !  -13.83 !  -13.87 !  -13.8 !    -13.86 !   -13.75 !       -13.86 !        -3.87     FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       2.026 !   1.904 !   2.39 !    2.658 !  2.18 !   1.688 !   2.405 !   1.8 !     2.296 !   1.677 !  2.497 !   FAILED*  2.189 !   1.835 !   2.757 !   1.841 !    2.381 !    2.898 !        2.256 !         -2.4      FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      8.4 !     6.909 !   9.622 !   10.47 !  27.38 !  75.81 !   9.727 !   43.69 !   9.198 !   6.009 !  9.874 !   FAILED*  8.79 !    7.826 !   10.76 !   6.984 !    9.598 !    7.69 !         9.216 !         -70.8     FAIL    
thd            <= 3 %                <= 3       %        3.749 !   4.763 !   3.226 !   4.351 !  4.715 !  3.512 !   4.044 !   3.652 !   3.809 !   5.647 !  2.847     7.374 !  3.573 !   4.7 !     2.468     4.569 !    3.213 !    4.735 !        4.005 !         -4.37     FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  12.72     12.76     12.71     13.2     12.83    12.6      13.34     13.91     11.97     10.92    14.36     FAILED*  14.42     10.93     14.32     12.69      12.77      14.43          10.98           +25.6     FAIL    
idd            <= 250 uA             <= 250     uA       109.1     81.29     129.7     82.21    86.53    119.5     101       101       119.5     73.93    138.7     53.62    104.7     91.53     164.6     86.39      130        75.49          109.5           +85.4     pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.01601   0.01601   0.01601   0.01601  0.01601  0.01601   0.01601   0.01601   0.01601   0.01601  0.01601   0.01601  0.01601   0.01601   0.01601   0.01601    0.01601    0.01601        0.01601         +0.00399  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       n/a      n/a      n/a       n/a       n/a       n/a       n/a      n/a       n/a      n/a       n/a       n/a       n/a        n/a        n/a            n/a             -         napto mc
```

Idea A, well bias on M2 only:

```
row            brief                 limit      unit     tt        ss        ff        sf        fs       ll        hh        hl        lh        tt@-40C  tt@85C    ss@-40C  ss@85C    ff@-40C  ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin   result  
-------------  --------------------  ---------  -------  --------  --------  --------  --------  -------  --------  --------  --------  --------  -------  --------  -------  --------  -------  --------  ---------  ---------  -------------  --------------  -------  --------
supply         0.9 V                 = 0.9      V        0.9       0.9       0.9       0.9       0.9      0.9       0.9       0.9       0.9       0.9      0.9       0.9      0.9       0.9      0.9       n/a        n/a        n/a            n/a             +0       pass    
fp_low         2 to 20 MHz           <= 2       MHz      0.7324    0.4862    0.9397    1.167     FAILED*  0.9023    0.6054    0.7623    0.7162    FAILED*  1.159     FAILED*  0.869     FAILED*  1.622     FAILED*    0.2701     1.521          0.1262          +0.378   FAIL    
fp_high        2 to 20 MHz           >= 20      MHz      27.84     27.51     28.66     29.35     FAILED*  31.73     24.7      30.74     25.42     FAILED*  22.11     FAILED*  21.18     FAILED*  23.37     FAILED*    24.13      24.25          35.06           +1.18    FAIL    
gain_level     -9.5 dB +-0.5 dB      -10 .. -9  dB       -12.42 !  -12.36 !  -12.45 !  -12.43 !  FAILED*  -12.41 !  -12.43 !  -12.43 !  -12.41 !  FAILED*  -12.45 !  FAILED*  -12.41 !  FAILED*  -12.48 !  FAILED*    -12.45 !   -12.35 !       -12.44 !        -2.48    FAIL    
gain_flatness  +-0.5 dB up to 3 fp   <= 0.5     dB       1.404 !   3.212 !   1.921 !   2.136 !   FAILED*  1.068 !   1.84 !    1.412 !   1.628 !   FAILED*  2.033 !   FAILED*  1.595 !   FAILED*  2.305 !   FAILED*    1.94 !     2.771 !        1.658 !         -2.71    FAIL    
phase_fp       -90 deg +-5 deg       <= 5       deg      6.257 !   4.471     7.872 !   8.853 !   FAILED*  4.452     7.776 !   5.358 !   6.933 !   FAILED*  8.342 !   FAILED*  7.001 !   FAILED*  65.99 !   FAILED*    7.862 !    5.688 !        7.15 !          -61      FAIL    
thd            <= 3 %                <= 3       %        3.293 !   4.609 !   2.625     2.907     5.076 !  3.077 !   3.587 !   3.134 !   3.447 !   5.669 !  2.241     8.848 !  2.928     4.275 !  1.66      4.42 !     2.629      4.11 !         3.397 !         -5.85    FAIL    
noise          <= 40 nV/rtHz         <= 40      nV/rtHz  13.28     13.63     13.67     13.1      FAILED*  13.46     13.81     14.74     12.48     FAILED*  14.88     FAILED*  14.62     FAILED*  14.94     FAILED*    13.76      14.97          11.64           +25      FAIL    
idd            <= 250 uA             <= 250     uA       110.8     77.54     136.8     116.3     72.24    119.9     103.3     103.3     119.9     67.51    153.3     40.16    117.9     89.21    210.4     81.72      136.7      82.99          111.1           +39.6    pass    
area           <= 0.02 mm2           <= 0.02    mm2      0.0157    0.0157    0.0157    0.0157    0.0157   0.0157    0.0157    0.0157    0.0157    0.0157   0.0157    0.0157   0.0157    0.0157   0.0157    0.0157     0.0157     0.0157         0.0157          +0.0043  pass    
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       n/a       n/a      n/a       n/a       n/a       n/a       n/a      n/a       n/a      n/a       n/a      n/a       n/a        n/a        n/a            n/a             -        napto mc
```

The block as it is (M2's bulk on VSS, W = 900 um, R1 = 24 units, MiM 24.2 um):

```
row            brief                limit      unit     tt        ss        ff        sf        fs       ll        hh        hl        lh        tt@-40C  tt@85C    ss@-40C  ss@85C    ff@-40C  ff@85C    tt@0.855V  tt@0.945V  ss@85C@0.855V  ff@-40C@0.945V  margin    result
-------------  -------------------  ---------  -------  --------  --------  --------  --------  -------  --------  --------  --------  --------  -------  --------  -------  --------  -------  --------  ---------  ---------  -------------  --------------  --------  ------
supply         0.9 V                = 0.9      V        0.9       0.9       0.9       0.9       0.9      0.9       0.9       0.9       0.9       0.9      0.9       0.9      0.9       0.9      0.9       n/a        n/a        n/a            n/a             +0        pass  
fp_low         2 to 20 MHz          <= 2       MHz      0.2753    0.1226    0.5785    1.16      FAILED*  0.3124    0.2459    0.3102    0.2474    FAILED*  0.9316    FAILED*  0.5126    FAILED*  1.594     0.5313     0.1351     0.8606         0.02576         +0.406    FAIL  
fp_high        2 to 20 MHz          >= 20      MHz      24.28     22.31     26.71     28.34     FAILED*  27.69     21.59     26.95     22.13     FAILED*  21.46     FAILED*  19.43 !   FAILED*  23.61     26.97      22.37      20.89          30.16           -0.566    FAIL  
gain_level     -9.5 dB +-0.5 dB     -10 .. -9  dB       -16.77 !  -16.67 !  -16.83 !  -16.85 !  FAILED*  -16.75 !  -16.79 !  -16.79 !  -16.75 !  FAILED*  -16.84 !  FAILED*  -16.8 !   FAILED*  -16.87 !  -16.68 !   -16.82 !   -16.75 !       -16.77 !        -6.87     FAIL  
gain_flatness  +-0.5 dB up to 3 fp  <= 0.5     dB       1.352 !   3.741 !   0.7439 !  0.8228 !  FAILED*  2.539 !   1.924 !   2.646 !   1.807 !   FAILED*  0.8975 !  FAILED*  0.9945 !  FAILED*  0.6842 !  3.319 !    0.8922 !   1.92 !         1.373 !         -3.24     FAIL  
phase_fp       -90 deg +-5 deg      <= 5       deg      8.537 !   8.338 !   7.308 !   7.507 !   FAILED*  2.406     13.39 !   4.232     11.8 !    FAILED*  8.055 !   FAILED*  9.329 !   FAILED*  6.797 !   7.535 !    8.183 !    9.511 !        6.896 !         -8.39     FAIL  
thd            <= 3 %               <= 3       %        0.9952    1.971     0.5933    0.5087    2.777    0.9896    1.031     0.8698    1.142     6.998 !  0.4595    FAILED*  0.6525    2.741    0.3976    1.827      0.6098     1.039          1.265           -4        FAIL  
noise          <= 40 nV/rtHz        <= 40      nV/rtHz  14.4      14.67     14.17     13.92     FAILED*  13.77     14.96     15.02     13.7      FAILED*  15.99     FAILED*  15.51     FAILED*  15.78     14.43      14.39      15.52          12.56           +24       FAIL  
idd            <= 250 uA            <= 250     uA       130.5     69.34     239.6     316.2 !   51.44    130.5     130.5     130.5     130.5     22.79    339.1 !   9.804    201.3     50.97    560.7 !   74.42      225.1      125.7          102.4           -311      FAIL  
area           <= 0.02 mm2          <= 0.02    mm2      0.01291   0.01291   0.01291   0.01291   0.01291  0.01291   0.01291   0.01291   0.01291   0.01291  0.01291   0.01291  0.01291   0.01291  0.01291   0.01291    0.01291    0.01291        0.01291         +0.00709  pass  
```

Reading: idea C keeps the supply current between 53.6 uA (ss, -40 C) and 164.6 uA (ff, 85 C)
and is an all-pass at 18 of 19 conditions (only ss at -40 C is not); the block as it is exceeds
250 uA at sf, tt@85C, ff@85C and is no all-pass at fs, tt@-40C, ss@-40C, ff@-40C. Idea A meets
250 uA everywhere but is still starved at -40 C (no all-pass at tt/ss/ff@-40C, fs, tt@0.855V).
Rows that the well bias does not fix: gain level (set by m and x; closer with C and A than before),
flatness (1.7-2.9 dB; the fT bound of the hand analysis), THD (2.5-7.4 % for C, higher than the block's 1 %:
the 300 um buffer runs at three times the current density, so further from the exponential law that
made M1 and M2 cancel; the block's THD at tt was 1.0 %), and phase at fp at ll and hl for C (75.8 /
43.7 deg: the resistor corner moves R1/R2 against the re-tuned m; not studied further).

## 5. Start-up and loop settling (bench `bench_tran.spice`, idea C, tt, 27 C)

VDD ramps 0 -> 0.9 V in 1 us, then steps to 0.945 V at 40 us and back at 70 us.

| event | V(BP) | buffer + bias current | settling |
|---|---|---|---|
| ramp ends (1 us) | 0.141 V | 36 uA | |
| 2 / 3 / 5 us | 0.270 / 0.340 / 0.378 V | 64 / 89 / 107 uA | |
| settled (10-39 us) | 0.3827 V | 109.1 uA | within 2 mV of final at 5.7 us after the ramp start |
| VDD +45 mV (40-69 us) | 0.3197 V | 130.2 uA | monotonic, within 2 mV in 2.8 us, no overshoot |
| VDD back (70-99 us) | 0.3827 V | 109.1 uA | monotonic, 3.1 us |

No ringing (the response to the supply steps is a single exponential); the start-up needs no
extra circuit. (The current rises 19 % for +5 % supply: the reference (VDD - Vsg)/R follows VDD
with a gain of about VDD/(VDD - Vsg) = 2.5.)

## 6. Area of the bias circuit (device footprints, the project's estimate: W (L + 1.08 um) per FET,
(w + 1.27)(L + 4.4) per resistor unit, (W + 2)^2 per MiM)

| devices | footprint [um^2] |
|---|---|
| XMR1, XMR2, XMN (3/0.35 um) | 13 |
| XMPR, XMPO (2/2 um) | 12 |
| XRB_1..8 (res_high_po_0p35, 40 um each) | 575 |
| XCB (MiM 40 x 40 um) | 1764 |
| total | 2364 (0.0071 mm^2 with the 3x routing factor) |

The 300 um buffer saves more than that (2 x 600 x 1.43 um^2 x 3 = 0.0051 mm^2) and the larger
MiM C adds 0.002 mm^2: the area row reads 0.0160 mm^2 (C) and 0.0157 mm^2 (A) against 0.0129 mm^2
for the block as it is, under the 0.02 mm^2 limit. The deep n-well already needed by M1 holds the
well BP; for C one well holds M1, M2 and the replica; for A M2 needs its own (spacing dnwell.2 not in
the estimate).

## 7. Reproducing

From the repository root (`run_op.sh` takes the netlist, the sizes and a scratch folder, runs the
five process corners two at a time, and prints the tables of section 3):

```
cd blocks/apf/attempts/bias
python3 make_netlist.py                          # writes apf_bias.spice and apf_bias_m1bp.spice
./run_op.sh apf_bias_m1bp.spice apf_bias_params_m1bp.spice ../../../../build/attempts_bias/opC   # idea C
./run_op.sh apf_bias.spice apf_bias_params.spice ../../../../build/attempts_bias/opA                # idea A
./run_op.sh apf_bias.spice apf_bias_params_narrowm1.spice ../../../../build/attempts_bias/opB       # idea B
taskset -c 6,7 ngspice -b bench_tran.spice      # section 5 (writes tran.dat here)
cd /work/main   # the repository root
taskset -c 6,7 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/bias/apf_bias_m1bp.spice --params blocks/apf/attempts/bias/apf_bias_params_m1bp.spice --full
taskset -c 6,7 .venv/bin/napto check --block apf --netlist blocks/apf/attempts/bias/apf_bias.spice --params blocks/apf/attempts/bias/apf_bias_params.spice --full
```

The stack-alone figures of section 2 (current against a fixed BP from 0 to 0.5 V, W1 = W2 = 400,
W1 = 100 and 40 um) come from `bench_stack_char.spice` (one deck per corner, see its header). The saved outputs are in `results/`.

## 8. Recommendation

Use **idea C**: put M1, M2 and the replica in one isolated p-well driven by the replica loop, with
the buffer at 300/0.35 um, R1 = 16 units, MiM C 34.7 um and a 3.2 pF MiM on the well. It holds the
section's supply current at 53.6-164.6 uA over the full condition set (3.1:1, the block: 57:1 and
over the limit at three conditions), keeps the all-pass at -40 C (fails only ss at -40 C), settles
in 3 us without ringing and starts alone. Open points before it replaces the block's netlist:

* THD (2.5-7.4 %) and flatness rows fail; the buffer size and m were re-tuned by hand only: a `napto size`
  run on this netlist (W, MiM C, R1 units, replica ratio) should come first;
* k is about 0.8 in AC because M1's bulk is no longer its source: the all-pass balance is held by m,
  so the resistor corners (ll, hl) move it (phase-at-fp rows there);
* the reference follows VDD (+19 % current for +5 % supply) and at ss/fs -40 C the forward bias
  reaches 0.58-0.65 V (junction current 20-300 nA, the parasitic vertical NPN not modelled); a
  supply-independent (constant-gm) reference and a clamp near 0.5 V are the next steps;
* replica matching (3 um replica against 50 um fingers) is not simulated (no mismatch run).
