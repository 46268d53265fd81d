# APF at 0.9 V: recorded design attempts

The all-pass section fails rows of `blocks/apf/spec.yaml` at tt, ss and ff, and more over the
full corner set, and two sections do not match (the Monte Carlo's `fp_match`). This page records
every design attempt made on those rows: each is a netlist and a size file under
`blocks/apf/attempts/<folder>/`, built from kit devices only, with the idea, the hand analysis
behind it, the command that reproduces it, its figures for every row at tt, ss and ff, its Monte
Carlo, and why it was kept or not. The committed block (`blocks/apf/apf.sch`, `apf.spice`, the
layout) is not changed by any of them: the chosen attempt becomes the block when its layout is
drawn, so DRC and LVS stay clean meanwhile.

How the figures were made:

- `make -C blocks/apf/attempts` runs, for every attempt listed in `blocks/apf/attempts/Makefile`,
  `napto check --block apf --netlist N --params P --corners tt,ss,ff` (schematic view, 27 C,
  0.9 V, the spec's full VC grid of 19 points, full benches) and `napto mc --netlist N --params P`
  (30 local-mismatch runs at tt_mm, seed 1; each run one section); `make -C blocks/apf/attempts
  full` runs the full corner set (19 conditions) of the attempts named in its `FULL`;
  `make -C blocks/apf/attempts A=a02` runs one. Printed tables: `build/attempts/<id>.*.txt`.
- In the tables ✗ marks a figure past its limit; "no figure" means the response is not an
  all-pass at some VC of the band (its gain moves more than the spec's 6 dB window below 3 fp),
  so the row fails there without a number.
- fp_match is the 1-sigma spread of fp between two sections, sqrt(2) std/mean of fp over the
  runs, at every VC whose nominal fp is in the band (limit 1 %, a project row: three sigma is
  about 1.7 degrees of phase at fp, a third of the phase row). Beside it the threshold estimate:
  sqrt(2) sigma(V(X) + vth of the VCR) |d ln fp/dVC|, from each run's operating point.
- Each folder's FINDINGS.md holds the sweeps, the benches of its bias circuits and the longer
  analysis; this page holds the record.

## All attempts at a glance

Figures at tt / ss / ff (27 C, 0.9 V); fp_match is the worst in-band VC of the Monte Carlo.

| id | gain level [dB] | flatness [dB] | phase err [deg] | THD [%] | Idd [uA] | fp range [MHz] | fp_match [%] | area [mm2] |
|---|---|---|---|---|---|---|---|---|
| A00 | -16.8 / -16.7 / -16.8 | 1.35 / 3.74 / 0.744 | 8.54 / 8.34 / 7.31 | 0.995 / 1.97 / 0.593 | 130 / 69.3 / 240 | 0.275-24.3 / 0.123-22.3 / 0.579-26.7 | 10.8 | 0.0129 |
| A01 | -16.8 / -16.6 / -16.8 | 0.396 / 1.11 / 0.637 | 4.74 / 5.87 / 1.89 | 1 / 1.51 / 0.75 | 143 / 89.2 / 236 | 0.902-31.4 / 0.427-28.5 / 1.76-34.7 | 17.2 | 0.00736 |
| A02 | -16.8 / -16.7 / -16.8 | 0.465 / 0.733 / 0.846 | 2.14 / 2.13 / 2.54 | 0.917 / 1.37 / 0.693 | 149 / 90.4 / 248 | 0.938-32 / 0.443-29.1 / 1.83-35.3 | 17.1 | 0.00776 |
| A03 | -16.7 / -16.6 / -16.8 | 0.692 / 0.722 / 1.27 | 6.82 / 6.3 / 1.31 | 1.03 / 1.63 / 0.734 | 126 / 82.2 / 198 | 0.794-28.8 / 0.373-26.1 / 1.56-31.8 | 17.2 | 0.00742 |
| A04 | -11.9 / -11.8 / -12 | 1.19 / 3.68 / 0.205 | 4.4 / 11 / 1.29 | 3.17 / 5.23 / 2.12 | 128 / 80.6 / 209 | 0.771-24.9 / 0.389-24.2 / 1.42-26.5 | 9.84 | 0.00869 |
| A05 | -9.29 / no figure / -9.37 | 5.32 / no figure / 1.77 | 15.5 / no figure / 4.78 | 10.2 / 14.2 / 7.89 | 105 / 82.7 / 136 | 1.53-14.8 / no figure-no figure / 2.45-15 | 10.6 | 0.0117 |
| A06 | no figure / no figure / -9.23 | no figure / no figure / 4.83 | no figure / no figure / 20 | 13.7 / no figure / 8.91 | 41.7 / 30.6 / 60.7 | no figure-no figure / no figure-no figure / 2.26-28.9 | no figure | 0.00627 |
| A07 | -9.35 / -9.22 / -9.43 | 3.01 / 5.67 / 1.55 | 10.7 / 17.9 / 6.25 | 9.48 / 17.1 / 5.26 | 74.3 / 41.3 / 130 | 0.266-8.87 / 0.143-8.57 / 0.484-9.55 | 9.68 | 0.0228 ✗ |
| A08 | -12.4 / -12.4 / -12.4 | 1.4 / 3.21 / 1.92 | 6.26 / 4.47 / 7.87 | 3.29 / 4.61 / 2.62 | 111 / 77.5 / 137 | 0.732-27.8 / 0.486-27.5 / 0.94-28.7 | 10.8 | 0.0157 |
| A09 | -12.4 / no figure / -12.4 | 3.15 / no figure / 1.9 | 3.38 / no figure / 3.15 | 3.4 / 4.5 / 2.87 | 106 / 74.7 / 130 | 1.35-29 / no figure-no figure / 1.68-29.4 | 12.2 | 0.0164 |
| A10 | -13.8 / -13.8 / -13.9 | 2.03 / 1.9 / 2.39 | 8.4 / 6.91 / 9.62 | 3.75 / 4.76 / 3.23 | 109 / 81.3 / 130 | 0.72-25.3 / 0.385-24 / 1.25-27.1 | 8.55 | 0.016 |
| A11 | -16.8 / -16.7 / -16.8 | 0.527 / 1.17 / 0.811 | 2.04 / 4.26 / 1.9 | 0.92 / 1.21 / 0.718 | 144 / 112 / 186 | 0.941-32.2 / 0.655-30.3 / 1.35-34.3 | 21 | 0.00932 |
| A12 | -16.8 / -16.8 / -16.8 | 0.6 / 1.95 / 1.22 | 2.65 / 7.25 / 3.21 | 0.912 / 1.22 / 0.731 | 200 / 200 / 210 | 1.28-33.2 / 1.06-32.5 / 1.55-34.7 | 28.8 | 0.0115 |
| A13 | -16.8 / -16.7 / -16.8 | 1.47 / 4.04 / 0.694 | 8.3 / 8 / 7.05 | 0.949 / 1.98 / 0.485 | 130 / 69.3 / 240 | 0.279-24.5 / 0.131-22.8 / 0.563-26.6 | 3.76 | 0.0131 |
| A14 | -16.8 / -16.7 / -16.8 | 1.85 / 4.66 / 0.521 | 7.29 / 6.68 / 6.16 | 1.06 / 2.14 / 0.56 | 130 / 69.3 / 240 | 0.28-24.5 / 0.133-23 / 0.557-26.5 | 2.01 | 0.0135 |
| A15 | -16.8 / -16.7 / -16.8 | 1.69 / 4.28 / 0.563 | 7.28 / 6.87 / 6.47 | 1.03 / 2.1 / 0.528 | 130 / 69.3 / 240 | 0.246-21.7 / 0.117-20.2 / 0.492-23.6 | 2.13 | 0.0135 |
| A16 | -16.8 / no figure / -16.8 | 2.2 / no figure / 0.921 | 5.82 / no figure / 5.14 | 1.21 / 2.32 / 0.678 | 130 / 69.3 / 240 | 1.34-23.1 / no figure-no figure / 1.57-24.9 | 0.807 | 0.0172 |
| A17 | -16.8 / -16.7 / -16.8 | 2.17 / 5.09 / 0.889 | 6 / 5.26 / 5.31 | 1.18 / 2.28 / 0.649 | 130 / 69.3 / 240 | 1.32-21.6 / 1.23-20.3 / 1.53-23.4 | 0.808 | 0.0171 |
| A18 | -16.8 / -16.7 / -16.8 | 0.489 / 0.961 / 0.941 | 2.34 / 2.56 / 2.67 | 1.12 / 1.71 / 0.788 | 149 / 90.4 / 248 | 0.91-30.9 / 0.486-29 / 1.61-33 | 2.45 | 0.00843 |
| A19 | -16.8 / -16.7 / -16.8 | 0.472 / 0.951 / 0.956 | 2.35 / 2.56 / 2.65 | 1.05 / 1.63 / 0.729 | 149 / 90.4 / 248 | 0.695-24.4 / 0.37-22.7 / 1.23-26.2 | 1.74 | 0.00841 |
| A20 | -16.8 / -16.7 / -16.8 | 0.553 / 1.05 / 0.9 | 2.66 / 2.81 / 2.92 | 1.03 / 1.61 / 0.709 | 149 / 90.4 / 248 | 1.38-23.6 / 1.1-22 / 1.86-25.3 | 1.47 | 0.0123 |
| A21 | -16.8 / -16.7 / -16.8 | 0.381 / 1.14 / 1.14 | 2.1 / 3.17 / 2.34 | 1.52 / 2.18 / 1.15 | 149 / 90.4 / 248 | 1.27-22.2 / 1.02-20.8 / 1.72-23.8 | 1.26 | 0.0133 |
| A22 | -17.4 / -17 / -17.6 | 0.334 / 3.27 / 1.09 | 13 / 11.4 / 12.4 | 1.28 / 2.27 / 0.877 | 130 / 69.3 / 240 | 0.299-22.4 / 0.133-21.3 / 0.627-23.9 | 10.8 | 0.0127 |
| A23 | -17.6 / -17.3 / -17.7 | 0.943 / 4.23 / 0.922 | 13.3 / 12 / 13 | 1.55 / 2.7 / 1.02 | 130 / 69.3 / 240 | 1.46-20.7 / 1.35-19.9 / 1.7-21.9 | 1.03 | 0.017 |
| A24 | -16.8 / -16.7 / -16.8 | 0.395 / 1.13 / 0.985 | 2.02 / 4.69 / 1.33 | 1.55 / 1.94 / 1.24 | 144 / 112 / 186 | 1.27-22.2 / 1.17-21.8 / 1.43-23 | 8.36 | 0.0148 |
| A25 | -16.7 / -16.7 / -16.8 | 0.802 / 0.341 / 1.53 | 2.82 / 1.59 / 4.1 | 1.68 / 2.11 / 1.36 | 127 / 96.7 / 165 | 1.25-22.2 / 1.14-21.6 / 1.4-22.9 | 8.12 | 0.0145 |
| A26 | -16.7 / -16.7 / -16.8 | 1.18 / 0.12 / 1.91 | 4.22 / 1.5 / 4.55 | 1.78 / 2.21 / 1.46 | 117 / 89.6 / 152 | 1.33-23.2 / 1.22-22.6 / 1.48-24 | 8.21 | 0.0143 |
| A27 | -16.7 / -16.7 / -16.8 | 1.12 / 0.0613 / 1.87 | 4.59 / 2.18 / 4.83 | 1.82 / 2.25 / 1.49 | 111 / 85.1 / 146 | 1.28-23 / 1.18-22.4 / 1.43-23.8 | 6.57 | 0.0144 |
| A28 | -16.8 / -16.7 / -16.8 | 0.547 / 0.659 / 1.24 | 2.83 / 3.01 / 3.68 | 1.72 / 2.11 / 1.4 | 103 / 78.8 / 137 | 1.03-23.1 / 0.93-22.5 / 1.18-23.9 | 6.68 | 0.0171 |


## The failing rows and their attempts

| row | attempts aimed at it | best figure (attempt) | state |
|---|---|---|---|
| gain_level (-10 .. -9 dB) | A04, A05, A06, A07 | -9.35 / -9.22 / -9.43 dB (A07), with flatness 5.7 dB, THD 17 %, fp_high 8.9 MHz | reachable alone, not with the other rows: at m = 2 the buffer's HF error grows as (fp/fT) k^2/(k^2 - 1) and THD as (x Vin/Vov)^2 (A07's section). Out of reach in this topology at 0.9 V; the chosen attempt keeps m = 6 (-16.7 dB) |
| gain_flatness (<= 0.5 dB) | A01, A02, A03, A22, A23, A24-A28 | 0.47 / 0.73 / 0.85 dB (A02); 0.55 / 0.66 / 1.24 (A28); 1.12 / 0.06 / 1.87 (A27, chosen) | not met: one lead capacitor cannot follow the buffer's pole over corners (110-370 MHz), and the hot/cold conditions move it further |
| phase_fp (<= 5 deg) | A01, A02, A03, A11, A22, A24-A28 | 2.1 / 2.1 / 2.5 deg (A02); 4.6 / 2.2 / 4.8 (A27) | met at tt, ss, ff (A02, A11, A21, A24-A28); over the full set A27 misses at 9 of 19 conditions (R/C corners, -40 C, 85 C) |
| idd (<= 250 uA, full set) | A08-A12, A24-A28 | 37-247 uA over all 19 conditions (A27) | met by A26-A27 (the block: 9.8-561 uA) |
| fp_low / fp_high (full set) | A08, A10, A11, A24-A28 | A27: 13 of 19 conditions | the band shrinks at 85 C and at 0.855 V: fp_low 2.03-2.57 MHz, fp_high 18.7-19.98 MHz |
| thd (full set, -40 C) | A08, A10, A11, A24-A27 | A27: 17 of 19 | cold corners 3.4 / 4.6 % (tt / ss at -40 C) |
| noise (full set: no figure where no all-pass) | A08, A10, A11, A12 | A27: <= 35.6 nV/rtHz at all 19 | met |
| fp_match (<= 1 %) | A13-A21, A23, A24, A27 | 0.81 % (A17, on the committed shape), 1.26 % (A21, on A02's); 6.57 % on the chosen attempt | not met: with a bias loop per section, its devices' mismatch moves V(X) (A27); the VCR alone reaches about 1 % only above 6.5 MHz at 208 um2 (A21) |

## The chosen attempt: A27

`blocks/apf/attempts/chosen/apf_chosen.sch` (xschem; netlist `apf_chosen.spice` generated from it
by `make -C blocks/apf/attempts chosen-netlist`, sizes `apf_chosen_params.spice`): the paper's
section with M2 in its own isolated p-well driven by a current-holding bias loop (native
beta-multiplier reference, replica buffer at 1/42, sense array, native follower on the well,
pull-down when hot), the VCR as 14 nfet_03v3_nvt in series with a res_high_po_0p69 resistor across
it, and a lead MiM across R2. Every addition to the paper's topology is drawn with kit devices and
counted in current and area. It was chosen over A28 (the sizing run's result, better at tt/ss/ff)
because it holds the hard rows, the current and an all-pass at every VC, at every condition of
the full set; A28 draws 257 uA at ff@85C.

`napto check --block apf --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice --corners tt,ss,ff`:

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
fp_match       (project row) <= 1 %  <= 1       %        n/a       n/a       n/a       -         napto mc
FAIL: apf (sch) in 3.1 s
```

`napto mc --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice`:

```
napto mc apf @ tt_mm: 30 runs, seed 1, 6.9 s  (attempt: blocks/apf/attempts/chosen/apf_chosen.spice, blocks/apf/attempts/chosen/apf_chosen_params.spice)
  row                     limit      mean     sigma     worst   yield
  gain_level        -10.0..-9.0    -16.73    0.0344    -16.79    0.0%  dB
  gain_flatness          <= 0.5     1.105    0.0762     1.205    0.0%  dB
  phase_fp               <= 5.0     4.323      0.35     4.946  100.0%  deg
  fp_match               <= 1.0                         6.569    FAIL  % (worst VC in band)
  fp_match per VC (Monte Carlo | threshold estimate), %:
    VC 0.5        6.57 | 5.28
    VC 0.55       5.91 | 4.87
    VC 0.6        4.66 | 3.87
    VC 0.65       3.54 | 2.92
    VC 0.7        2.71 | 2.21
    VC 0.75       2.14 | 1.71
    VC 0.8        1.74 | 1.37
FAIL: some runs or rows outside the limits
```

The full corner set (`make -C blocks/apf/attempts full A=a27`): the rows that fail, and where.

- fp_low: ff@85C 2.034, tt@0.855V 2.207, ss@85C@0.855V 2.566
- fp_high: hh 19.98, tt@85C 19.4, ss@85C 18.74
- gain_level: tt -16.73, ss -16.67, ff -16.77, sf -16.77, fs -16.65, ll -16.72, hh -16.73, hl -16.73, lh -16.72, tt@-40C -16.61, tt@85C -16.78, ss@-40C -16.46, ss@85C -16.75, ff@-40C -16.68, ff@85C -16.81, tt@0.855V -16.7, tt@0.945V -16.75, ss@85C@0.855V -16.72, ff@-40C@0.945V -16.71
- gain_flatness: tt 1.123, ff 1.866, sf 2.245, fs 0.8105, ll 0.8169, hh 2.475, lh 1.931, tt@-40C 0.8027, tt@85C 1.939, ss@-40C 3.375, ss@85C 1.224, ff@-40C 0.664, ff@85C 2.318, tt@0.945V 1.72, ff@-40C@0.945V 1.309
- phase_fp: sf 6.334, hh 9.742, lh 6.993, tt@-40C 13.65, tt@85C 5.833, ss@-40C 9.185, ff@85C 6.935, tt@0.945V 6.341, ff@-40C@0.945V 5.077
- thd: tt@-40C 3.378, ss@-40C 4.585

For comparison, A28 (the sizing run's result) over the full set:

- fp_low: ss@85C@0.855V 2.351
- fp_high: hh 19.93, tt@85C 19.52, ss@85C 18.86
- gain_level: tt -16.76, ss -16.71, ff -16.79, sf -16.81, fs -16.7, ll -16.75, hh -16.76, hl -16.76, lh -16.75, tt@-40C -16.66, tt@85C -16.8, ss@-40C -16.56, ss@85C -16.78, ff@-40C -16.72, ff@85C -16.83, tt@0.855V -16.74, tt@0.945V -16.77, ss@85C@0.855V -16.76, ff@-40C@0.945V -16.74
- gain_flatness: tt 0.5471, ss 0.6594, ff 1.238, sf 1.706, fs 1.383, ll 1.66, hh 1.949, hl 1.151, lh 1.434, tt@-40C 1.505, tt@85C 1.379, ss@-40C 3.884, ss@85C 0.7364, ff@85C 1.788, tt@0.855V 0.8365, tt@0.945V 1.117, ss@85C@0.855V 0.7227, ff@-40C@0.945V 0.6254
- phase_fp: fs 5.59, ll 6.84, hh 7.143, hl 7.628, lh 5.721, tt@-40C 7.883, tt@85C 5.058, ss@-40C 10.95, ff@-40C 11.94, ff@85C 5.696, ff@-40C@0.945V 14.83
- thd: tt@-40C 3.196, ss@-40C 4.174
- idd: ff@85C 257.5

What the chosen attempt still needs (the next step, with the layout):

- **Matching with a shared bias.** fp_match is 6.6 % because every section carries its own
  loop. One well-bias generator shared by the sections that must match (the oscillator's two and
  the filter's) makes the loop's mismatch common to them, leaving the VCR's and the chains' share
  (about 1.3 %, A21); the section then gets a bias pin and the Monte Carlo a two-section bench.
- **The full set's phase and flatness** move with the buffer's pole: a lead capacitor that
  follows the corner (a MOS capacitor or a second, biased VCR in its place) is the lever left.
- **fp range at 85 C and 0.855 V**: the VCR's width and the poly share trade fp_low at hot/fast
  corners against fp_high at hot/slow ones by a few per cent.

## The attempts

### A00: the block as committed (reference)

- **Netlist:** `blocks/apf/apf.spice`, sizes `blocks/apf/apf_params.spice`.
- **Idea:** M1 = M2 = 900/0.35 um in weak inversion, self-biased at V(X) = V(Y) = VDD/2; M2's bulk on VSS; VCR 3.25/0.9 um; C = 1.19 pF (24.2 um cell); m = 24/4 = 6.
- **Hand analysis:** docs/hand-analysis.md, sections 1-8: level -20 log10(1 + m); flatness floor from RO/Rmos and the buffer's pole; the current set by the thresholds alone.
- **Reproduce:** `make -C blocks/apf/attempts A=a00` (runs `napto check --block apf --netlist blocks/apf/apf.spice --params blocks/apf/apf_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** reference for every other attempt.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.275 | 0.123 | 0.579 |
| fp_high | >= 20 MHz | 24.3 | 22.3 | 26.7 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.35 ✗ | 3.74 ✗ | 0.744 ✗ |
| phase_fp | <= 5 deg | 8.54 ✗ | 8.34 ✗ | 7.31 ✗ |
| thd | <= 3 % | 0.995 | 1.97 | 0.593 |
| noise | <= 40 nV/rtHz | 14.4 | 14.7 | 14.2 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0129 | 0.0129 | 0.0129 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 10.8 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 11, 0.6: 8.1, 0.65: 5.9, 0.7: 4.4, 0.75: 3.4, 0.8: 2.8; threshold estimate: 0.55: 11, 0.6: 7.9, 0.65: 5.7, 0.7: 4.1, 0.75: 3.1, 0.8: 2.4. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.26 dB), phase yield 0 % (worst 8.57 deg).

### A01: forward body bias of M2 from a resistor divider

- **Netlist:** `blocks/apf/attempts/shape/apf_a1_fbb.spice`, sizes `blocks/apf/attempts/shape/apf_a1_fbb_params.spice`. Detail, sweeps and benches: [shape/FINDINGS.md](../blocks/apf/attempts/shape/FINDINGS.md).
- **Idea:** M2 in its own isolated p-well (deep n-well), bulk BP = 0.36 V from a 54 kohm divider of res_high_po_0p35 units; the buffer's current density rises about 2.5x at the same Vgs, so W falls to 375 um for the same current and Cin falls with it; C re-chosen (0.48 pF), VCR narrowed to 1.6 um (X sits lower, the VCR has more overdrive).
- **Hand analysis:** Flatness and phase at the top of the band are set by fT = gm2/Cin of the buffer (hand analysis s.4): at one current gm stays, Cin falls with W, so fT rises about 2.4x. BP must be a low impedance at signal frequencies: M2's gate-bulk and drain-bulk capacitances couple into it (a 37 kohm divider put BP's own pole into the band).
- **Reproduce:** `make -C blocks/apf/attempts A=a01` (runs `napto check --block apf --netlist blocks/apf/attempts/shape/apf_a1_fbb.spice --params blocks/apf/attempts/shape/apf_a1_fbb_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: flatness 0.40/1.11/0.64 dB, phase 4.7/5.9/1.9 deg; the lead capacitor of a02 finishes it.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.902 | 0.427 | 1.76 |
| fp_high | >= 20 MHz | 31.4 | 28.5 | 34.7 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.6 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.396 | 1.11 ✗ | 0.637 ✗ |
| phase_fp | <= 5 deg | 4.74 | 5.87 ✗ | 1.89 |
| thd | <= 3 % | 1 | 1.51 | 0.75 |
| noise | <= 40 nV/rtHz | 17.4 | 18 | 16.9 |
| idd | <= 250 uA | 143 | 89.2 | 236 |
| area | <= 0.02 mm2 | 0.00736 | 0.00736 | 0.00736 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 17.2 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 17, 0.55: 13, 0.6: 9.6, 0.65: 7.1, 0.7: 5.4; threshold estimate: 0.5: 17, 0.55: 13, 0.6: 9.3, 0.65: 6.7, 0.7: 5. Per run: gain level yield 0 %, flatness yield 100 % (worst 0.476 dB), phase yield 93 % (worst 5.45 deg).

### A02: a01 plus a lead MiM across R2

- **Netlist:** `blocks/apf/attempts/shape/apf_best.spice`, sizes `blocks/apf/attempts/shape/apf_best_params.spice`. Detail, sweeps and benches: [shape/FINDINGS.md](../blocks/apf/attempts/shape/FINDINGS.md).
- **Idea:** A 61 fF MiM (5.5 x 5.5 um) across R2 (X to OUT): a zero at 1/(2 pi R2 C_lead) near 290 MHz that cancels the buffer's own delay (its pole near 200 MHz at tt).
- **Hand analysis:** The buffer's delay tau adds a phase lag of about atan(2 pi fp tau) at fp and a gain droop towards 3 fp; a lead network R2 || C_lead with R2 C_lead ~ tau restores both to first order. The lag scales with the corner's buffer pole (110/204/368 MHz ss/tt/ff), so one C_lead is a compromise between ss and ff.
- **Reproduce:** `make -C blocks/apf/attempts A=a02` (runs `napto check --block apf --netlist blocks/apf/attempts/shape/apf_best.spice --params blocks/apf/attempts/shape/apf_best_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** kept as the shape every later attempt starts from: phase at fp 2.1/2.1/2.5 deg meets the row at tt, ss, ff; flatness 0.47/0.73/0.85 dB; half the area. Full set: current over the limit at sf, tt@85C, ff@85C; starved (no all-pass at some VCs) at tt@-40C, ss@-40C.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.938 | 0.443 | 1.83 |
| fp_high | >= 20 MHz | 32 | 29.1 | 35.3 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.465 | 0.733 ✗ | 0.846 ✗ |
| phase_fp | <= 5 deg | 2.14 | 2.13 | 2.54 |
| thd | <= 3 % | 0.917 | 1.37 | 0.693 |
| noise | <= 40 nV/rtHz | 17.4 | 17.9 | 16.9 |
| idd | <= 250 uA | 149 | 90.4 | 248 |
| area | <= 0.02 mm2 | 0.00776 | 0.00776 | 0.00776 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 17.1 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 17, 0.55: 13, 0.6: 9.5, 0.65: 7, 0.7: 5.3; threshold estimate: 0.5: 17, 0.55: 13, 0.6: 9.1, 0.65: 6.5, 0.7: 4.8. Per run: gain level yield 0 %, flatness yield 73 % (worst 0.611 dB), phase yield 100 % (worst 2.78 deg).

### A03: the buffer at L = 0.5 um

- **Netlist:** `blocks/apf/attempts/shape/apf_a4_l05.spice`, sizes `blocks/apf/attempts/shape/apf_a4_l05_params.spice`. Detail, sweeps and benches: [shape/FINDINGS.md](../blocks/apf/attempts/shape/FINDINGS.md).
- **Idea:** a02 with the buffer's channel at 0.5 um (W, C, C_lead re-chosen): more current per square (reverse short-channel effect) against more gate capacitance.
- **Hand analysis:** fT = gm/Cgg falls from 400 to 290 MHz intrinsic at L 0.5 (hand analysis s.1), so the delay the lead capacitor must cancel grows.
- **Reproduce:** `make -C blocks/apf/attempts A=a03` (runs `napto check --block apf --netlist blocks/apf/attempts/shape/apf_a4_l05.spice --params blocks/apf/attempts/shape/apf_a4_l05_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: worst flatness 1.27 dB, worst phase 6.8 deg.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.794 | 0.373 | 1.56 |
| fp_high | >= 20 MHz | 28.8 | 26.1 | 31.8 |
| gain_level | -10 .. -9 dB | -16.7 ✗ | -16.6 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.692 ✗ | 0.722 ✗ | 1.27 ✗ |
| phase_fp | <= 5 deg | 6.82 ✗ | 6.3 ✗ | 1.31 |
| thd | <= 3 % | 1.03 | 1.63 | 0.734 |
| noise | <= 40 nV/rtHz | 17.4 | 16.7 | 16.9 |
| idd | <= 250 uA | 126 | 82.2 | 198 |
| area | <= 0.02 mm2 | 0.00742 | 0.00742 | 0.00742 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 17.2 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 17, 0.55: 13, 0.6: 9.6, 0.65: 7.1, 0.7: 5.5, 0.75: 4.4; threshold estimate: 0.5: 17, 0.55: 13, 0.6: 9.3, 0.65: 6.7, 0.7: 4.9, 0.75: 3.8. Per run: gain level yield 0 %, flatness yield 0 % (worst 0.802 dB), phase yield 3 % (worst 7.36 deg).

### A04: k > 1 from a narrower M1, m = 3

- **Netlist:** `blocks/apf/attempts/shape/apf_a3_k.spice`, sizes `blocks/apf/attempts/shape/apf_a3_k_params.spice`. Detail, sweeps and benches: [shape/FINDINGS.md](../blocks/apf/attempts/shape/FINDINGS.md).
- **Idea:** M1 narrower than M2 to raise k = gm2/gm1 and lower m towards the level's m = 2; m = 12/4 = 3.
- **Hand analysis:** The level needs m = 2 and k x = 1 (x = C/(C + Cin) < 1), so k > 1. In weak inversion gm/I = 1/(n UT) whatever W, so a narrower M1 gives k > 1 only once M1 leaves weak inversion; at 0.9 V M1 stayed near IC 1 and k stayed about 0.95.
- **Reproduce:** `make -C blocks/apf/attempts A=a04` (runs `napto check --block apf --netlist blocks/apf/attempts/shape/apf_a3_k.spice --params blocks/apf/attempts/shape/apf_a3_k_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: -11.9 dB but flatness 3.7 dB, phase 11 deg and THD 5.2 % at ss.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.771 | 0.389 | 1.42 |
| fp_high | >= 20 MHz | 24.9 | 24.2 | 26.5 |
| gain_level | -10 .. -9 dB | -11.9 ✗ | -11.8 ✗ | -12 ✗ |
| gain_flatness | <= 0.5 dB | 1.19 ✗ | 3.68 ✗ | 0.205 |
| phase_fp | <= 5 deg | 4.4 | 11 ✗ | 1.29 |
| thd | <= 3 % | 3.17 ✗ | 5.23 ✗ | 2.12 |
| noise | <= 40 nV/rtHz | 13 | 13.2 | 13.5 |
| idd | <= 250 uA | 128 | 80.6 | 209 |
| area | <= 0.02 mm2 | 0.00869 | 0.00869 | 0.00869 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 9.84 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 9.8, 0.6: 7.3, 0.65: 5.6, 0.7: 4.4, 0.75: 3.6, 0.8: 3.1; threshold estimate: 0.55: 9.6, 0.6: 7, 0.65: 5.2, 0.7: 3.9, 0.75: 3.1, 0.8: 2.5. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.35 dB), phase yield 100 % (worst 4.92 deg).

### A05: M1 narrow and long (moderate inversion), m = 2

- **Netlist:** `blocks/apf/attempts/level/apf_l1_m1mi.spice`, sizes `blocks/apf/attempts/level/apf_l1_m1mi_params.spice`. Detail, sweeps and benches: [level/FINDINGS.md](../blocks/apf/attempts/level/FINDINGS.md).
- **Idea:** M1 40/1.0 um against M2 750/0.35 um: M1 at IC 1.7-3.7, k = 1.4-1.66; m = 8/4.
- **Hand analysis:** k from M1's inversion level costs M2 50-100 mV of Vgs, so M2's current density and fT fall 4.5-12x; the HF error at m = 2 scales as (fp/fT) k^2/(k^2 - 1).
- **Reproduce:** `make -C blocks/apf/attempts A=a05` (runs `napto check --block apf --netlist blocks/apf/attempts/level/apf_l1_m1mi.spice --params blocks/apf/attempts/level/apf_l1_m1mi_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: level -9.29/-9.37 dB at tt/ff, but ss is not an all-pass at 10 of the 19 VCs, THD 8-14 %, flatness up to 5.3 dB.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.53 | no figure | 2.45 ✗ |
| fp_high | >= 20 MHz | 14.8 ✗ | no figure | 15 ✗ |
| gain_level | -10 .. -9 dB | -9.29 | no figure | -9.37 |
| gain_flatness | <= 0.5 dB | 5.32 ✗ | no figure | 1.77 ✗ |
| phase_fp | <= 5 deg | 15.5 ✗ | no figure | 4.78 |
| thd | <= 3 % | 10.2 ✗ | 14.2 ✗ | 7.89 ✗ |
| noise | <= 40 nV/rtHz | 12.8 | no figure | 12.6 |
| idd | <= 250 uA | 105 | 82.7 | 136 |
| area | <= 0.02 mm2 | 0.0117 | 0.0117 | 0.0117 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 10.6 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 11, 0.55: 8.1, 0.6: 6.4, 0.65: 5.3, 0.7: 4.5, 0.75: 4, 0.8: 3.6, 0.85: 3.3, 0.9: 3.1; threshold estimate: 0.5: 10, 0.55: 7.4, 0.6: 5.7, 0.65: 4.5, 0.7: 3.7, 0.75: 3.1, 0.8: 2.7, 0.85: 2.3, 0.9: 2.2. Per run: gain level yield 100 %, flatness yield 0 % (worst 5.67 dB), phase yield 0 % (worst 16.4 deg).

### A06: moderate k (~1.13) with a large C, x -> 0.9

- **Netlist:** `blocks/apf/attempts/level/apf_l2_bigc.spice`, sizes `blocks/apf/attempts/level/apf_l2_bigc_params.spice`. Detail, sweeps and benches: [level/FINDINGS.md](../blocks/apf/attempts/level/FINDINGS.md).
- **Idea:** A small buffer, k about 1.13, and C large against Cin so that k x = 1 at m = 2.
- **Hand analysis:** With k = 1.13, x must be 0.9: the error factor 1/(1 - x) = 10 multiplies the buffer's HF error.
- **Reproduce:** `make -C blocks/apf/attempts A=a06` (runs `napto check --block apf --netlist blocks/apf/attempts/level/apf_l2_bigc.spice --params blocks/apf/attempts/level/apf_l2_bigc_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: an all-pass only at ff (-9.23 dB), THD 8.9-13.7 %, flatness 4.8 dB.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | no figure | no figure | 2.26 ✗ |
| fp_high | >= 20 MHz | no figure | no figure | 28.9 |
| gain_level | -10 .. -9 dB | no figure | no figure | -9.23 |
| gain_flatness | <= 0.5 dB | no figure | no figure | 4.83 ✗ |
| phase_fp | <= 5 deg | no figure | no figure | 20 ✗ |
| thd | <= 3 % | 13.7 ✗ | no figure | 8.91 ✗ |
| noise | <= 40 nV/rtHz | no figure | no figure | 14.1 |
| idd | <= 250 uA | 41.7 | 30.6 | 60.7 |
| area | <= 0.02 mm2 | 0.00627 | 0.00627 | 0.00627 |
| fp_match (tt_mm, 30 runs) | <= 1 % | no figure (the nominal section has no fp from VC 0.55 up) ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 17, 0.55: no fp, 0.6: no fp, 0.65: no fp, 0.7: no fp, 0.75: no fp, 0.8: no fp, 0.85: no fp, 0.9: no fp; threshold estimate: 0.5: 17, 0.55: 14. Per run: gain level yield 0 %, flatness and phase yield 0 % (no run is an all-pass over the band).

### A07: M2's body AC-coupled to its gate, m = 2

- **Netlist:** `blocks/apf/attempts/level/apf_level.spice`, sizes `blocks/apf/attempts/level/apf_level_params.spice`. Detail, sweeps and benches: [level/FINDINGS.md](../blocks/apf/attempts/level/FINDINGS.md).
- **Idea:** M1 = M2 = 190/0.35 um; a 1.9 pF MiM from Y to M2's bulk (biased at 0.40 V through about 1 Mohm of res_xhigh_po) makes the body follow the gate: k about 1.13 at high frequency, within 1 % over corners; C = 6 pF.
- **Hand analysis:** Body coupling adds gmb2 to gm2 without costing current density, but only up to k = n = 1.13, which forces x = 0.9 (section a06).
- **Reproduce:** `make -C blocks/apf/attempts A=a07` (runs `napto check --block apf --netlist blocks/apf/attempts/level/apf_level.spice --params blocks/apf/attempts/level/apf_level_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** best for the level row alone, not kept: -9.35/-9.22/-9.43 dB (passes) with flatness 3.0/5.7/1.6 dB, phase 10.7/17.9/6.2 deg, THD 9.5/17.1/5.3 %, fp_high 8.9 MHz, area 0.0228 mm2.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.266 | 0.143 | 0.484 |
| fp_high | >= 20 MHz | 8.87 ✗ | 8.57 ✗ | 9.55 ✗ |
| gain_level | -10 .. -9 dB | -9.35 | -9.22 | -9.43 |
| gain_flatness | <= 0.5 dB | 3.01 ✗ | 5.67 ✗ | 1.55 ✗ |
| phase_fp | <= 5 deg | 10.7 ✗ | 17.9 ✗ | 6.25 ✗ |
| thd | <= 3 % | 9.48 ✗ | 17.1 ✗ | 5.26 ✗ |
| noise | <= 40 nV/rtHz | 11.5 | 11.7 | 11.4 |
| idd | <= 250 uA | 74.3 | 41.3 | 130 |
| area | <= 0.02 mm2 | 0.0228 ✗ | 0.0228 ✗ | 0.0228 ✗ |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 9.68 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.6: 9.7, 0.65: 7.5, 0.7: 6, 0.75: 5, 0.8: 4.3, 0.85: 3.8, 0.9: 3.4; threshold estimate: 0.6: 9.2, 0.65: 6.8, 0.7: 5.2, 0.75: 4.1, 0.8: 3.4, 0.85: 2.9, 0.9: 2.6. Per run: gain level yield 100 %, flatness yield 0 % (worst 3.28 dB), phase yield 0 % (worst 11.6 deg).

### A08: a replica loop on M2's well (M1 = M2 = 300 um)

- **Netlist:** `blocks/apf/attempts/bias/apf_bias.spice`, sizes `blocks/apf/attempts/bias/apf_bias_params.spice`. Detail, sweeps and benches: [bias/FINDINGS.md](../blocks/apf/attempts/bias/FINDINGS.md).
- **Idea:** A replica of the buffer at 1/100 width in the same well BP, a copy device sinking the replica current from BP, a PMOS mirror sourcing (VDD - Vsg)/R (370 kohm of res_high_po_0p35) into BP, 3.2 pF MiM on BP: BP rises until the replica carries the reference. The buffer shrinks to 300 um so that its unbiased current at sf/ff 85 C stays under 250 uA (forward bias can only raise the current).
- **Hand analysis:** Lowering M2's threshold by dV raises the stack's current by exp(dV/(2 n UT)) (X falls and takes M1's Vgs with it): BP 0 -> 0.5 V gives x6.1 at -40 C, x3.6 at 27 C, x2.7 at 85 C (tt). The spread over the full set shrinks from 57:1 to about 7:1.
- **Reproduce:** `make -C blocks/apf/attempts A=a08` (runs `napto check --block apf --netlist blocks/apf/attempts/bias/apf_bias.spice --params blocks/apf/attempts/bias/apf_bias_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: Idd under 250 uA everywhere (40-210 uA), but still starved at -40 C (no all-pass at tt/ss/ff@-40C, fs), and BP's impedance above the loop's 0.5 MHz bandwidth is only the MiM's (flatness 1.4-3.2 dB, THD up to 8.8 %).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.732 | 0.486 | 0.94 |
| fp_high | >= 20 MHz | 27.8 | 27.5 | 28.7 |
| gain_level | -10 .. -9 dB | -12.4 ✗ | -12.4 ✗ | -12.4 ✗ |
| gain_flatness | <= 0.5 dB | 1.4 ✗ | 3.21 ✗ | 1.92 ✗ |
| phase_fp | <= 5 deg | 6.26 ✗ | 4.47 | 7.87 ✗ |
| thd | <= 3 % | 3.29 ✗ | 4.61 ✗ | 2.62 |
| noise | <= 40 nV/rtHz | 13.3 | 13.6 | 13.7 |
| idd | <= 250 uA | 111 | 77.5 | 137 |
| area | <= 0.02 mm2 | 0.0157 | 0.0157 | 0.0157 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 10.8 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 11, 0.6: 7.9, 0.65: 5.9, 0.7: 4.5, 0.75: 3.5; threshold estimate: 0.55: 11, 0.6: 7.8, 0.65: 5.7, 0.7: 4.3, 0.75: 3.4. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.58 dB), phase yield 0 % (worst 6.63 deg).

### A09: a08 with M1 narrower (150 against 600 um)

- **Netlist:** `blocks/apf/attempts/bias/apf_bias.spice`, sizes `blocks/apf/attempts/bias/apf_bias_params_narrowm1.spice`. Detail, sweeps and benches: [bias/FINDINGS.md](../blocks/apf/attempts/bias/FINDINGS.md).
- **Idea:** The same loop with M1 at a quarter of M2's width.
- **Hand analysis:** The stack's current goes as sqrt(W1 W2) in weak inversion; M1 stays in weak inversion at Vgs 0.45-0.5 V, so k stays 0.96-1.14 and the temperature ratio is unchanged (14.7:1); M1's smaller slope makes M2's body bias less effective.
- **Reproduce:** `make -C blocks/apf/attempts A=a09` (runs `napto check --block apf --netlist blocks/apf/attempts/bias/apf_bias.spice --params blocks/apf/attempts/bias/apf_bias_params_narrowm1.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: no gain.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.35 | no figure | 1.68 |
| fp_high | >= 20 MHz | 29 | no figure | 29.4 |
| gain_level | -10 .. -9 dB | -12.4 ✗ | no figure | -12.4 ✗ |
| gain_flatness | <= 0.5 dB | 3.15 ✗ | no figure | 1.9 ✗ |
| phase_fp | <= 5 deg | 3.38 | no figure | 3.15 |
| thd | <= 3 % | 3.4 ✗ | 4.5 ✗ | 2.87 |
| noise | <= 40 nV/rtHz | 13.9 | no figure | 13.7 |
| idd | <= 250 uA | 106 | 74.7 | 130 |
| area | <= 0.02 mm2 | 0.0164 | 0.0164 | 0.0164 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 12.2 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 12, 0.55: 9, 0.6: 6.6, 0.65: 5, 0.7: 3.8, 0.75: 3.1; threshold estimate: 0.5: 12, 0.55: 8.9, 0.6: 6.6, 0.65: 4.9, 0.7: 3.8, 0.75: 3.1. Per run: gain level yield 0 %, flatness yield 0 % (worst 3.41 dB), phase yield 90 % (worst 3.99 deg).

### A10: the loop on one well holding M1 and M2

- **Netlist:** `blocks/apf/attempts/bias/apf_bias_m1bp.spice`, sizes `blocks/apf/attempts/bias/apf_bias_params_m1bp.spice`. Detail, sweeps and benches: [bias/FINDINGS.md](../blocks/apf/attempts/bias/FINDINGS.md).
- **Idea:** M1's bulk moved from X to BP: the one well lowers both thresholds when cold, and when hot BP settles below X, a reverse body bias of M1 that cuts the current. R1 = 16 units for the lower k.
- **Hand analysis:** Both thresholds move: exp(dV/(n UT)) instead of exp(dV/(2 n UT)); but k = gm2/(gm1 + gmb1) falls from 0.96 to about 0.8 and M1, M2 no longer follow the same law (THD).
- **Reproduce:** `make -C blocks/apf/attempts A=a10` (runs `napto check --block apf --netlist blocks/apf/attempts/bias/apf_bias_m1bp.spice --params blocks/apf/attempts/bias/apf_bias_params_m1bp.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: Idd 53.6-164.6 uA over all 19 conditions (3.1:1) and an all-pass at 18 of 19 (not ss@-40C), but THD 2.5-7.4 %, flatness 1.7-2.9 dB, phase up to 75 deg at the R corners.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.72 | 0.385 | 1.25 |
| fp_high | >= 20 MHz | 25.3 | 24 | 27.1 |
| gain_level | -10 .. -9 dB | -13.8 ✗ | -13.8 ✗ | -13.9 ✗ |
| gain_flatness | <= 0.5 dB | 2.03 ✗ | 1.9 ✗ | 2.39 ✗ |
| phase_fp | <= 5 deg | 8.4 ✗ | 6.91 ✗ | 9.62 ✗ |
| thd | <= 3 % | 3.75 ✗ | 4.76 ✗ | 3.23 ✗ |
| noise | <= 40 nV/rtHz | 12.7 | 12.8 | 12.7 |
| idd | <= 250 uA | 109 | 81.3 | 130 |
| area | <= 0.02 mm2 | 0.016 | 0.016 | 0.016 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 8.55 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 8.6, 0.6: 6.3, 0.65: 4.7, 0.7: 3.7, 0.75: 3, 0.8: 2.7; threshold estimate: 0.55: 8.4, 0.6: 6.2, 0.65: 4.5, 0.7: 3.4, 0.75: 2.7, 0.8: 2.2. Per run: gain level yield 0 %, flatness yield 0 % (worst 2.21 dB), phase yield 0 % (worst 77.6 deg).

### A11: the loop drives BP through a native source follower (on a02)

- **Netlist:** `blocks/apf/attempts/loop/apf_l2_beta.spice`, sizes `blocks/apf/attempts/loop/apf_l2_beta_params.spice`. Detail, sweeps and benches: [loop/FINDINGS.md](../blocks/apf/attempts/loop/FINDINGS.md).
- **Idea:** a02's divider replaced by a native (nfet_03v3_nvt) source follower whose gate a replica loop sets; the reference is a native beta multiplier (+-2.6 % for +-5 % supply, no start-up circuit); M1's bulk stays on X (k 0.96).
- **Hand analysis:** The follower gives BP about 1/gm of impedance at every frequency, so the coupling that made a divider fail is gone while the loop moves BP over 0.15-0.61 V. Only a native follower has the headroom to reach 0.6 V at 0.9 V; hot, its Vgs goes negative and BP cannot fall below about 0.15 V. The beta multiplier's current is PTAT (x1.9 from -40 to 85 C): the wrong law here, since hot corners need less current.
- **Reproduce:** `make -C blocks/apf/attempts A=a11` (runs `napto check --block apf --netlist blocks/apf/attempts/loop/apf_l2_beta.spice --params blocks/apf/attempts/loop/apf_l2_beta_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** kept as the bias of the combined attempt: an all-pass at every VC of all 19 conditions (cold BP 0.54-0.61 V), Idd <= 231 uA except ff@85C 328 uA; phase 2.0/4.3/1.9 deg, flatness 0.53/1.17/0.81 dB (not re-tuned); fp_match 21 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.941 | 0.655 | 1.35 |
| fp_high | >= 20 MHz | 32.2 | 30.3 | 34.3 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.527 ✗ | 1.17 ✗ | 0.811 ✗ |
| phase_fp | <= 5 deg | 2.04 | 4.26 | 1.9 |
| thd | <= 3 % | 0.92 | 1.21 | 0.718 |
| noise | <= 40 nV/rtHz | 34.1 | 33.5 | 32.8 |
| idd | <= 250 uA | 144 | 112 | 186 |
| area | <= 0.02 mm2 | 0.00932 | 0.00932 | 0.00932 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 21 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 21, 0.55: 16, 0.6: 12, 0.65: 8.6, 0.7: 6.6; threshold estimate: 0.5: 21, 0.55: 15, 0.6: 11, 0.65: 8, 0.7: 5.9. Per run: gain level yield 0 %, flatness yield 43 % (worst 0.982 dB), phase yield 100 % (worst 4.03 deg).

### A12: the loop drives a PMOS current into a well resistor

- **Netlist:** `blocks/apf/attempts/loop/apf_l3_rw.spice`, sizes `blocks/apf/attempts/loop/apf_l3_rw_params.spice`. Detail, sweeps and benches: [loop/FINDINGS.md](../blocks/apf/attempts/loop/FINDINGS.md).
- **Idea:** Instead of a follower, the loop's PMOS sources current into a 15 kohm resistor from BP to VSS.
- **Hand analysis:** A resistor keeps BP low-impedance but carries the PMOS channel noise into the well and adds its current everywhere.
- **Reproduce:** `make -C blocks/apf/attempts A=a12` (runs `napto check --block apf --netlist blocks/apf/attempts/loop/apf_l3_rw.spice --params blocks/apf/attempts/loop/apf_l3_rw_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: noise 59 nV/rtHz at tt, BP 0.77 V at ss@-40C (6 VCs no all-pass), ff@85C still 318 uA.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.28 | 1.06 | 1.55 |
| fp_high | >= 20 MHz | 33.2 | 32.5 | 34.7 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.8 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.6 ✗ | 1.95 ✗ | 1.22 ✗ |
| phase_fp | <= 5 deg | 2.65 | 7.25 ✗ | 3.21 |
| thd | <= 3 % | 0.912 | 1.22 | 0.731 |
| noise | <= 40 nV/rtHz | 59.1 ✗ | 24.5 | 47.4 ✗ |
| idd | <= 250 uA | 200 | 200 | 210 |
| area | <= 0.02 mm2 | 0.0115 | 0.0115 | 0.0115 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 28.8 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 29, 0.55: 21, 0.6: 16, 0.65: 12, 0.7: 9.2; threshold estimate: 0.5: 27, 0.55: 20, 0.6: 14, 0.65: 10, 0.7: 7.7. Per run: gain level yield 0 %, flatness yield 10 % (worst 1.98 dB), phase yield 90 % (worst 7.6 deg).

### A13: the VCR at 8x area, same W/L (3 in series)

- **Netlist:** `blocks/apf/attempts/vcr/vcr1_x8.spice`, sizes `blocks/apf/attempts/vcr/vcr1_x8_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** VCR 3 x (W 9.2 / L 0.9) in series on the committed block.
- **Hand analysis:** fp_match = sqrt(2) sigma_Vth |d ln fp/dVC| with sigma_Vth = A_VT/sqrt(WL) (A_VT about 7.7 mV um): it falls as 1/sqrt(area); the low end of the band sits in moderate inversion with d ln fp/dVC about 17 /V, the top about 4.4 /V.
- **Reproduce:** `make -C blocks/apf/attempts A=a13` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr1_x8.spice --params blocks/apf/attempts/vcr/vcr1_x8_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: 3.76 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.279 | 0.131 | 0.563 |
| fp_high | >= 20 MHz | 24.5 | 22.8 | 26.6 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.47 ✗ | 4.04 ✗ | 0.694 ✗ |
| phase_fp | <= 5 deg | 8.3 ✗ | 8 ✗ | 7.05 ✗ |
| thd | <= 3 % | 0.949 | 1.98 | 0.485 |
| noise | <= 40 nV/rtHz | 14.4 | 14.6 | 14.2 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0131 | 0.0131 | 0.0131 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 3.76 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 3.8, 0.6: 2.8, 0.65: 2.1, 0.7: 1.6, 0.75: 1.3, 0.8: 1.1; threshold estimate: 0.55: 3.6, 0.6: 2.7, 0.65: 1.9, 0.7: 1.4, 0.75: 1, 0.8: 0.82. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.45 dB), phase yield 0 % (worst 8.5 deg).

### A14: the VCR at 32x area, same W/L (6 in series)

- **Netlist:** `blocks/apf/attempts/vcr/vcr1_x32.spice`, sizes `blocks/apf/attempts/vcr/vcr1_x32_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** VCR 6 devices in series, 32x the committed area.
- **Hand analysis:** 1 % at the low end needs sigma_Vth <= 0.42 mV: W L >= 340 um2; at 32x only VC >= 0.70 (fp >= 11 MHz) holds.
- **Reproduce:** `make -C blocks/apf/attempts A=a14` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr1_x32.spice --params blocks/apf/attempts/vcr/vcr1_x32_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: 2.01 %; flatness at tt rises to 1.85 dB (the VCR's gate capacitance at X and Y).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.28 | 0.133 | 0.557 |
| fp_high | >= 20 MHz | 24.5 | 23 | 26.5 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.85 ✗ | 4.66 ✗ | 0.521 ✗ |
| phase_fp | <= 5 deg | 7.29 ✗ | 6.68 ✗ | 6.16 ✗ |
| thd | <= 3 % | 1.06 | 2.14 | 0.56 |
| noise | <= 40 nV/rtHz | 14.4 | 14.6 | 14.2 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0135 | 0.0135 | 0.0135 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 2.01 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 2, 0.6: 1.5, 0.65: 1.2, 0.7: 0.92, 0.75: 0.77, 0.8: 0.68; threshold estimate: 0.55: 1.8, 0.6: 1.4, 0.65: 0.98, 0.7: 0.71, 0.75: 0.53, 0.8: 0.42. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.73 dB), phase yield 0 % (worst 7.37 deg).

### A15: 32x area at a lower W/L (the band at higher VC)

- **Netlist:** `blocks/apf/attempts/vcr/vcr1_x32_lowwl.spice`, sizes `blocks/apf/attempts/vcr/vcr1_x32_lowwl_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** As a14 with W/L x0.88, so the band starts at a higher VC with more overdrive.
- **Hand analysis:** The native device's law stays about 35:1 over the sweep whatever W/L; the band moves only 0.01-0.02 V before fp_high at ss runs out.
- **Reproduce:** `make -C blocks/apf/attempts A=a15` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr1_x32_lowwl.spice --params blocks/apf/attempts/vcr/vcr1_x32_lowwl_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: 2.13 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.246 | 0.117 | 0.492 |
| fp_high | >= 20 MHz | 21.7 | 20.2 | 23.6 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.69 ✗ | 4.28 ✗ | 0.563 ✗ |
| phase_fp | <= 5 deg | 7.28 ✗ | 6.87 ✗ | 6.47 ✗ |
| thd | <= 3 % | 1.03 | 2.1 | 0.528 |
| noise | <= 40 nV/rtHz | 14.6 | 14.1 | 14.4 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0135 | 0.0135 | 0.0135 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 2.13 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 2.1, 0.6: 1.6, 0.65: 1.2, 0.7: 0.97, 0.75: 0.8, 0.8: 0.7, 0.85: 0.63; threshold estimate: 0.55: 1.9, 0.6: 1.4, 0.65: 1, 0.7: 0.76, 0.75: 0.57, 0.8: 0.44, 0.85: 0.36. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.83 dB), phase yield 0 % (worst 7.67 deg).

### A16: 64x VCR with a poly resistor across it

- **Netlist:** `blocks/apf/attempts/vcr/vcr3_x64_rp.spice`, sizes `blocks/apf/attempts/vcr/vcr3_x64_rp_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** A fixed res_high_po resistor (8 x 45 um) across a 64x VCR carries about 2/3 of the conductance at 2 MHz, so the VCR's threshold counts only for its share at the low end.
- **Hand analysis:** fp_match(f) = sqrt(2) sigma_Vth s(f - f_R) (f - f_R)/f with f_R the resistor's share; the poly's own mismatch is about 0.16 % on R_P. The resistor's corners and temperature law do not follow the VCR's.
- **Reproduce:** `make -C blocks/apf/attempts A=a16` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr3_x64_rp.spice --params blocks/apf/attempts/vcr/vcr3_x64_rp_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: 0.81 %, but ss VC 0.9 is no all-pass.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.34 | no figure | 1.57 |
| fp_high | >= 20 MHz | 23.1 | no figure | 24.9 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | no figure | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 2.2 ✗ | no figure | 0.921 ✗ |
| phase_fp | <= 5 deg | 5.82 ✗ | no figure | 5.14 ✗ |
| thd | <= 3 % | 1.21 | 2.32 | 0.678 |
| noise | <= 40 nV/rtHz | 14.6 | no figure | 14.5 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0172 | 0.0172 | 0.0172 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 0.807 % | | |

Monte Carlo fp_match per VC [%]: 0.55: 0.81, 0.6: 0.73, 0.65: 0.59, 0.7: 0.48, 0.75: 0.41, 0.8: 0.37; threshold estimate: 0.55: 0.87, 0.6: 0.8, 0.65: 0.64, 0.7: 0.49, 0.75: 0.38, 0.8: 0.3. Per run: gain level yield 0 %, flatness yield 0 % (worst 2 dB), phase yield 0 % (worst 5.88 deg).

### A17: 54x VCR (8 x 21.8/0.9 um) with the poly resistor

- **Netlist:** `blocks/apf/attempts/vcr/vcr3_x54_rp.spice`, sizes `blocks/apf/attempts/vcr/vcr3_x54_rp_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** As a16 with a slightly smaller VCR so the top of the band holds at ss.
- **Hand analysis:** As a16.
- **Reproduce:** `make -C blocks/apf/attempts A=a17` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr3_x54_rp.spice --params blocks/apf/attempts/vcr/vcr3_x54_rp_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** best matching on the committed shape: 0.81 % over the whole band; flatness 2.17/5.09/0.89 dB; the band moves with temperature (fp_high fails at 85 C, hh, lh; fp_low at ff@85C).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.32 | 1.23 | 1.53 |
| fp_high | >= 20 MHz | 21.6 | 20.3 | 23.4 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 2.17 ✗ | 5.09 ✗ | 0.889 ✗ |
| phase_fp | <= 5 deg | 6 ✗ | 5.26 ✗ | 5.31 ✗ |
| thd | <= 3 % | 1.18 | 2.28 | 0.649 |
| noise | <= 40 nV/rtHz | 14.7 | 14.8 | 14.6 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0171 | 0.0171 | 0.0171 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 0.808 % | | |

Monte Carlo fp_match per VC [%]: 0.55: 0.81, 0.6: 0.74, 0.65: 0.6, 0.7: 0.49, 0.75: 0.41, 0.8: 0.37, 0.85: 0.34; threshold estimate: 0.55: 0.87, 0.6: 0.81, 0.65: 0.66, 0.7: 0.51, 0.75: 0.39, 0.8: 0.31, 0.85: 0.25. Per run: gain level yield 0 %, flatness yield 0 % (worst 2.28 dB), phase yield 0 % (worst 6.31 deg).

### A18: on a02: VCR area at the same W/L (8 x 12.8/0.9 um)

- **Netlist:** `blocks/apf/attempts/match/match_a1_area.spice`, sizes `blocks/apf/attempts/match/match_a1_area_params.spice`. Detail, sweeps and benches: [match/FINDINGS.md](../blocks/apf/attempts/match/FINDINGS.md).
- **Idea:** a02's VCR scaled in area; a02's lower X gives the VCR more overdrive at a given VC.
- **Hand analysis:** As a13; a02 alone is at 17.1 % (its narrower VCR).
- **Reproduce:** `make -C blocks/apf/attempts A=a18` (runs `napto check --block apf --netlist blocks/apf/attempts/match/match_a1_area.spice --params blocks/apf/attempts/match/match_a1_area_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: 2.45 %, flatness 0.49/0.96/0.94 dB after re-tuning C and C_lead.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.91 | 0.486 | 1.61 |
| fp_high | >= 20 MHz | 30.9 | 29 | 33 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.489 | 0.961 ✗ | 0.941 ✗ |
| phase_fp | <= 5 deg | 2.34 | 2.56 | 2.67 |
| thd | <= 3 % | 1.12 | 1.71 | 0.788 |
| noise | <= 40 nV/rtHz | 17.3 | 17.5 | 17.1 |
| idd | <= 250 uA | 149 | 90.4 | 248 |
| area | <= 0.02 mm2 | 0.00843 | 0.00843 | 0.00843 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 2.45 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 2.4, 0.55: 1.9, 0.6: 1.4, 0.65: 1.1, 0.7: 0.87; threshold estimate: 0.5: 2.3, 0.55: 1.7, 0.6: 1.2, 0.65: 0.89, 0.7: 0.66. Per run: gain level yield 0 %, flatness yield 53 % (worst 0.619 dB), phase yield 100 % (worst 2.84 deg).

### A19: on a02: a lower W/L

- **Netlist:** `blocks/apf/attempts/match/match_a2_wl.spice`, sizes `blocks/apf/attempts/match/match_a2_wl_params.spice`. Detail, sweeps and benches: [match/FINDINGS.md](../blocks/apf/attempts/match/FINDINGS.md).
- **Idea:** As a18 with a lower W/L so the band sits at higher VC.
- **Hand analysis:** Gains about 15 % at a given fp (the law is about 35:1 over the sweep whatever W/L).
- **Reproduce:** `make -C blocks/apf/attempts A=a19` (runs `napto check --block apf --netlist blocks/apf/attempts/match/match_a2_wl.spice --params blocks/apf/attempts/match/match_a2_wl_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: 1.74 % on the grid (about 2.2 % at the 2 MHz edge).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.695 | 0.37 | 1.23 |
| fp_high | >= 20 MHz | 24.4 | 22.7 | 26.2 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.472 | 0.951 ✗ | 0.956 ✗ |
| phase_fp | <= 5 deg | 2.35 | 2.56 | 2.65 |
| thd | <= 3 % | 1.05 | 1.63 | 0.729 |
| noise | <= 40 nV/rtHz | 16.9 | 17.1 | 16.7 |
| idd | <= 250 uA | 149 | 90.4 | 248 |
| area | <= 0.02 mm2 | 0.00841 | 0.00841 | 0.00841 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 1.74 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 1.7, 0.6: 1.3, 0.65: 1, 0.7: 0.83, 0.75: 0.71, 0.8: 0.63; threshold estimate: 0.55: 1.7, 0.6: 1.2, 0.65: 0.88, 0.7: 0.65, 0.75: 0.5, 0.8: 0.4. Per run: gain level yield 0 %, flatness yield 93 % (worst 0.534 dB), phase yield 100 % (worst 2.87 deg).

### A20: on a02: a poly resistor across the VCR

- **Netlist:** `blocks/apf/attempts/match/match_a3_rp.spice`, sizes `blocks/apf/attempts/match/match_a3_rp_params.spice`. Detail, sweeps and benches: [match/FINDINGS.md](../blocks/apf/attempts/match/FINDINGS.md).
- **Idea:** A res_high_po_0p69 resistor across the VCR, its share capped near 45 % at 2 MHz: V(X) = 0.413 V leaves the VCR conducting at VC 0.45, and fp_low must stay <= 2 MHz at ff while fp_high >= 20 MHz at ss.
- **Hand analysis:** The hand formula of a16 predicts the figure exactly.
- **Reproduce:** `make -C blocks/apf/attempts A=a20` (runs `napto check --block apf --netlist blocks/apf/attempts/match/match_a3_rp.spice --params blocks/apf/attempts/match/match_a3_rp_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: 1.47 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.38 | 1.1 | 1.86 |
| fp_high | >= 20 MHz | 23.6 | 22 | 25.3 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.553 ✗ | 1.05 ✗ | 0.9 ✗ |
| phase_fp | <= 5 deg | 2.66 | 2.81 | 2.92 |
| thd | <= 3 % | 1.03 | 1.61 | 0.709 |
| noise | <= 40 nV/rtHz | 17.6 | 17.8 | 17.5 |
| idd | <= 250 uA | 149 | 90.4 | 248 |
| area | <= 0.02 mm2 | 0.0123 | 0.0123 | 0.0123 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 1.47 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 1.5, 0.55: 1.3, 0.6: 1.1, 0.65: 0.9, 0.7: 0.75, 0.75: 0.66, 0.8: 0.6; threshold estimate: 0.5: 1.5, 0.55: 1.3, 0.6: 1.1, 0.65: 0.8, 0.7: 0.61, 0.75: 0.47, 0.8: 0.38. Per run: gain level yield 0 %, flatness yield 13 % (worst 0.678 dB), phase yield 100 % (worst 3.06 deg).

### A21: on a02: 14 x 16.5/0.9 um in series with the poly resistor, C and C_lead re-tuned

- **Netlist:** `blocks/apf/attempts/match/apf_match.spice`, sizes `blocks/apf/attempts/match/apf_match_params.spice`. Detail, sweeps and benches: [match/FINDINGS.md](../blocks/apf/attempts/match/FINDINGS.md).
- **Idea:** 208 um2 of VCR (0.5-0.6 pF of gate, measured) with a 0.3 Mohm poly resistor across it (35 % of the conductance at 2 MHz); C 0.56 pF, C_lead 86 fF.
- **Hand analysis:** What is left above the threshold term is the R1/R2 chains' mismatch (0.5-0.7 %: the spread of m moves the all-pass zero and with it the -90 degree frequency); 1 % over the whole band would need about 460 um2 of VCR (1.1-1.4 pF of gate, twice C) and longer chain units.
- **Reproduce:** `make -C blocks/apf/attempts A=a21` (runs `napto check --block apf --netlist blocks/apf/attempts/match/apf_match.spice --params blocks/apf/attempts/match/apf_match_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** kept as the matching of the combined attempt: 1.26 % worst, <= 1 % from 6.5 MHz up; flatness 0.38/1.14/1.14 dB, phase 2.1/3.2/2.3 deg, THD 1.5 % tt, area 0.0133 mm2. Full set: the band shrinks from both ends when hot (fp_low at sf, tt@85C, ff@85C, ss@85C@0.855V; fp_high at fs, hh, tt@85C, ss@85C).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.27 | 1.02 | 1.72 |
| fp_high | >= 20 MHz | 22.2 | 20.8 | 23.8 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.381 | 1.14 ✗ | 1.14 ✗ |
| phase_fp | <= 5 deg | 2.1 | 3.17 | 2.34 |
| thd | <= 3 % | 1.52 | 2.18 | 1.15 |
| noise | <= 40 nV/rtHz | 17.5 | 17.6 | 17.3 |
| idd | <= 250 uA | 149 | 90.4 | 248 |
| area | <= 0.02 mm2 | 0.0133 | 0.0133 | 0.0133 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 1.26 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 1.3, 0.55: 1.1, 0.6: 0.96, 0.65: 0.8, 0.7: 0.69, 0.75: 0.62, 0.8: 0.57, 0.85: 0.53; threshold estimate: 0.5: 1, 0.55: 0.94, 0.6: 0.74, 0.65: 0.56, 0.7: 0.43, 0.75: 0.33, 0.8: 0.26, 0.85: 0.22. Per run: gain level yield 0 %, flatness yield 100 % (worst 0.471 dB), phase yield 100 % (worst 2.37 deg).

### A22: a second VCR across R2 (m tracks VC)

- **Netlist:** `blocks/apf/attempts/vcr/vcr2_m4par.spice`, sizes `blocks/apf/attempts/vcr/vcr2_m4par_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** XM4 (gate VC, W/L about 0.3) across the R2 chain of the committed block, m = 22/4: R2 || R4 falls as the VCR's conductance rises, so the effective m follows Rmos across the band.
- **Hand analysis:** Flat gain needs m_eff k x = 2 (1 + 2 RO/Rmos): R2_eff must fall by about 13 % from the bottom to the top of the band (tt). RO is 350/628/193 ohm at tt/ss/ff, so a VC-tracked m right at tt is 2x too small at ss and 1.8x too large at ff; and with the gain flat nothing offsets the buffer's own phase lag at fp.
- **Reproduce:** `make -C blocks/apf/attempts A=a22` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr2_m4par.spice --params blocks/apf/attempts/vcr/vcr2_m4par_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: flatness 0.33 dB at tt (the best at tt) but 3.27 dB at ss, phase 13.0/11.4/12.4 deg.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 0.299 | 0.133 | 0.627 |
| fp_high | >= 20 MHz | 22.4 | 21.3 | 23.9 |
| gain_level | -10 .. -9 dB | -17.4 ✗ | -17 ✗ | -17.6 ✗ |
| gain_flatness | <= 0.5 dB | 0.334 | 3.27 ✗ | 1.09 ✗ |
| phase_fp | <= 5 deg | 13 ✗ | 11.4 ✗ | 12.4 ✗ |
| thd | <= 3 % | 1.28 | 2.27 | 0.877 |
| noise | <= 40 nV/rtHz | 14.2 | 14.5 | 14 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.0127 | 0.0127 | 0.0127 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 10.8 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 11, 0.6: 8.1, 0.65: 6, 0.7: 4.5, 0.75: 3.5, 0.8: 2.9, 0.85: 2.4; threshold estimate: 0.55: 10, 0.6: 7.6, 0.65: 5.4, 0.7: 3.8, 0.75: 2.8, 0.8: 2.2, 0.85: 1.7. Per run: gain level yield 0 %, flatness yield 93 % (worst 0.627 dB), phase yield 0 % (worst 13.7 deg).

### A23: a16 with the second VCR across R2

- **Netlist:** `blocks/apf/attempts/vcr/vcr3_x64_rp_m4.spice`, sizes `blocks/apf/attempts/vcr/vcr3_x64_rp_m4_params.spice`. Detail, sweeps and benches: [vcr/FINDINGS.md](../blocks/apf/attempts/vcr/FINDINGS.md).
- **Idea:** Matching (a16) and the VC-tracked m (a22) together.
- **Hand analysis:** XM4's own mismatch adds to the spread of m_eff.
- **Reproduce:** `make -C blocks/apf/attempts A=a23` (runs `napto check --block apf --netlist blocks/apf/attempts/vcr/vcr3_x64_rp_m4.spice --params blocks/apf/attempts/vcr/vcr3_x64_rp_m4_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: fp_match 1.03 %, phase 13 deg.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.46 | 1.35 | 1.7 |
| fp_high | >= 20 MHz | 20.7 | 19.9 ✗ | 21.9 |
| gain_level | -10 .. -9 dB | -17.6 ✗ | -17.3 ✗ | -17.7 ✗ |
| gain_flatness | <= 0.5 dB | 0.943 ✗ | 4.23 ✗ | 0.922 ✗ |
| phase_fp | <= 5 deg | 13.3 ✗ | 12 ✗ | 13 ✗ |
| thd | <= 3 % | 1.55 | 2.7 | 1.02 |
| noise | <= 40 nV/rtHz | 15 | 15.2 | 14.9 |
| idd | <= 250 uA | 130 | 69.3 | 240 |
| area | <= 0.02 mm2 | 0.017 | 0.017 | 0.017 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 1.03 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 0.91, 0.55: 1, 0.6: 0.96, 0.65: 0.83, 0.7: 0.71, 0.75: 0.62, 0.8: 0.56, 0.85: 0.51; threshold estimate: 0.5: 0.71, 0.55: 0.84, 0.6: 0.76, 0.65: 0.59, 0.7: 0.44, 0.75: 0.34, 0.8: 0.26, 0.85: 0.21. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.07 dB), phase yield 0 % (worst 12.7 deg).

### A24: combined: the loop bias of A11 with the matched VCR of A21

- **Netlist:** `blocks/apf/attempts/chosen/chosen_s1_combine.spice`, sizes `blocks/apf/attempts/chosen/chosen_s1_combine_params.spice`. Detail, sweeps and benches: [chosen/FINDINGS.md](../blocks/apf/attempts/chosen/FINDINGS.md).
- **Idea:** A11's current-holding well bias (replica loop, native follower on BP, native beta multiplier) and A21's VCR (14 x 16.5/0.9 um in series with the poly resistor across it), not re-tuned.
- **Hand analysis:** The two fixes act on different nodes (BP; Y-X), so they should add; the loop moves V(X) with the corner, which the VCR's band has to follow.
- **Reproduce:** `make -C blocks/apf/attempts A=a24` (runs `napto check --block apf --netlist blocks/apf/attempts/chosen/chosen_s1_combine.spice --params blocks/apf/attempts/chosen/chosen_s1_combine_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: an all-pass at every VC of all 19 conditions, but 328 uA at ff@85C; fp_match 8.4 %: each section's own loop passes its devices' mismatch to BP and V(X).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.27 | 1.17 | 1.43 |
| fp_high | >= 20 MHz | 22.2 | 21.8 | 23 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.395 | 1.13 ✗ | 0.985 ✗ |
| phase_fp | <= 5 deg | 2.02 | 4.69 | 1.33 |
| thd | <= 3 % | 1.55 | 1.94 | 1.24 |
| noise | <= 40 nV/rtHz | 35.3 | 38.1 | 30.9 |
| idd | <= 250 uA | 144 | 112 | 186 |
| area | <= 0.02 mm2 | 0.0148 | 0.0148 | 0.0148 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 8.36 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 8.4, 0.55: 7.5, 0.6: 5.9, 0.65: 4.6, 0.7: 3.6, 0.75: 2.9, 0.8: 2.4, 0.85: 2; threshold estimate: 0.5: 6.9, 0.55: 6.3, 0.6: 5, 0.65: 3.7, 0.7: 2.8, 0.75: 2.2, 0.8: 1.8, 0.85: 1.5. Per run: gain level yield 0 %, flatness yield 83 % (worst 0.649 dB), phase yield 100 % (worst 3.07 deg).

### A25: A24 with a pull-down on BP, follower 5 um, W 340 um

- **Netlist:** `blocks/apf/attempts/chosen/chosen_s2_pulldown.spice`, sizes `blocks/apf/attempts/chosen/chosen_s2_pulldown_params.spice`. Detail, sweeps and benches: [chosen/FINDINGS.md](../blocks/apf/attempts/chosen/FINDINGS.md).
- **Idea:** A pull-down on BP that conducts only when the loop node nears its floor (0.12 uA at tt 27 C, 15 uA at ff@85C), so BP can fall below the native follower's floor when hot.
- **Hand analysis:** Forward bias can only raise the current; at ff, 85 C the buffer must carry its unbiased current, and the PTAT reference asks for more when hot: the pull-down and a smaller W are the two levers.
- **Reproduce:** `make -C blocks/apf/attempts A=a25` (runs `napto check --block apf --netlist blocks/apf/attempts/chosen/chosen_s2_pulldown.spice --params blocks/apf/attempts/chosen/chosen_s2_pulldown_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: ff@85C 266 uA.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.25 | 1.14 | 1.4 |
| fp_high | >= 20 MHz | 22.2 | 21.6 | 22.9 |
| gain_level | -10 .. -9 dB | -16.7 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.802 ✗ | 0.341 | 1.53 ✗ |
| phase_fp | <= 5 deg | 2.82 | 1.59 | 4.1 |
| thd | <= 3 % | 1.68 | 2.11 | 1.36 |
| noise | <= 40 nV/rtHz | 34.8 | 32.7 | 32.8 |
| idd | <= 250 uA | 127 | 96.7 | 165 |
| area | <= 0.02 mm2 | 0.0145 | 0.0145 | 0.0145 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 8.12 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 8.1, 0.55: 7.3, 0.6: 5.8, 0.65: 4.4, 0.7: 3.4, 0.75: 2.7, 0.8: 2.2, 0.85: 1.9; threshold estimate: 0.5: 6.8, 0.55: 6.2, 0.6: 4.9, 0.65: 3.7, 0.7: 2.8, 0.75: 2.2, 0.8: 1.8, 0.85: 1.5. Per run: gain level yield 0 %, flatness yield 0 % (worst 0.929 dB), phase yield 100 % (worst 4.65 deg).

### A26: A25 with W 315 um, C and the lead MiM re-tuned

- **Netlist:** `blocks/apf/attempts/chosen/chosen_s3_w315.spice`, sizes `blocks/apf/attempts/chosen/chosen_s3_w315_params.spice`. Detail, sweeps and benches: [chosen/FINDINGS.md](../blocks/apf/attempts/chosen/FINDINGS.md).
- **Idea:** Buffer 315 um, C 16.2 um cell, lead MiM 7.0 um, sink 4 um.
- **Hand analysis:** A smaller buffer lowers the hot current and fT with it; C and the lead MiM then balance the all-pass at ss@-40C against phase at ff and the R corners.
- **Reproduce:** `make -C blocks/apf/attempts A=a26` (runs `napto check --block apf --netlist blocks/apf/attempts/chosen/chosen_s3_w315.spice --params blocks/apf/attempts/chosen/chosen_s3_w315_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** a step: Idd <= 248 uA and an all-pass at all 19 conditions; fp_match 8.2 %.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.33 | 1.22 | 1.48 |
| fp_high | >= 20 MHz | 23.2 | 22.6 | 24 |
| gain_level | -10 .. -9 dB | -16.7 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.18 ✗ | 0.12 | 1.91 ✗ |
| phase_fp | <= 5 deg | 4.22 | 1.5 | 4.55 |
| thd | <= 3 % | 1.78 | 2.21 | 1.46 |
| noise | <= 40 nV/rtHz | 34.7 | 36.4 | 33.6 |
| idd | <= 250 uA | 117 | 89.6 | 152 |
| area | <= 0.02 mm2 | 0.0143 | 0.0143 | 0.0143 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 8.21 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 8.2, 0.55: 7.4, 0.6: 5.8, 0.65: 4.4, 0.7: 3.4, 0.75: 2.7, 0.8: 2.2; threshold estimate: 0.5: 6.9, 0.55: 6.3, 0.6: 5, 0.65: 3.8, 0.7: 2.8, 0.75: 2.2, 0.8: 1.8. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.28 dB), phase yield 100 % (worst 4.73 deg).

### A27: A26 with the loop's mismatch terms enlarged (the chosen attempt)

- **Netlist:** `blocks/apf/attempts/chosen/apf_chosen.spice`, sizes `blocks/apf/attempts/chosen/apf_chosen_params.spice`. Detail, sweeps and benches: [chosen/FINDINGS.md](../blocks/apf/attempts/chosen/FINDINGS.md).
- **Idea:** The sense device of the loop as a 2 x 2 array (4x area at the same W/L and segment length), the replica at 2x width; the schematic `chosen/apf_chosen.sch` (xschem) is the source of its netlist (`make -C blocks/apf/attempts chosen-netlist`).
- **Hand analysis:** With the operating point held, the sense device carries about 46 % of the loop's share of the fp spread, the replica 41 %, the reference natives and the PMOS mirror about 13 % each; larger still costs the phase at ff (gate area on BP), the hot current (replica) or the cold phase (reference slope).
- **Reproduce:** `make -C blocks/apf/attempts A=a27` (runs `napto check --block apf --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_chosen_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** **chosen**: the hard rows hold at every condition of the full set (Idd 37-247 uA, an all-pass at every VC of the band), phase at fp passes at tt/ss/ff; see the next section for what it still misses.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.28 | 1.18 | 1.43 |
| fp_high | >= 20 MHz | 23 | 22.4 | 23.8 |
| gain_level | -10 .. -9 dB | -16.7 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 1.12 ✗ | 0.0613 | 1.87 ✗ |
| phase_fp | <= 5 deg | 4.59 | 2.18 | 4.83 |
| thd | <= 3 % | 1.82 | 2.25 | 1.49 |
| noise | <= 40 nV/rtHz | 32.2 | 34.7 | 31.3 |
| idd | <= 250 uA | 111 | 85.1 | 146 |
| area | <= 0.02 mm2 | 0.0144 | 0.0144 | 0.0144 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 6.57 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.5: 6.6, 0.55: 5.9, 0.6: 4.7, 0.65: 3.5, 0.7: 2.7, 0.75: 2.1, 0.8: 1.7; threshold estimate: 0.5: 5.3, 0.55: 4.9, 0.6: 3.9, 0.65: 2.9, 0.7: 2.2, 0.75: 1.7, 0.8: 1.4. Per run: gain level yield 0 %, flatness yield 0 % (worst 1.21 dB), phase yield 100 % (worst 4.95 deg).

### A28: napto size on the chosen attempt's space (240 trials, seed 3)

- **Netlist:** `blocks/apf/attempts/chosen/apf_chosen.spice`, sizes `blocks/apf/attempts/chosen/apf_sized_params.spice`. Detail, sweeps and benches: [chosen/FINDINGS.md](../blocks/apf/attempts/chosen/FINDINGS.md).
- **Idea:** `blocks/apf/size.yaml` names A27's netlist and sizes and adds the new parameters (buffer W and L, C, the lead MiM, the VCR's W, the poly resistor, R unit length, the reference resistor, the follower, sink and pull-down): `napto size --trials 240 --seed 3` over tt, ss, ff, ff@85C and ss@-40C (the two conditions where A27's margins are least). Sizes in `chosen/apf_sized_params.spice`.
- **Hand analysis:** The search weighs the rows' normalised violations over the five conditions; THD and fp_match are not in it (a transient or 30 runs per candidate is not affordable), so its result is checked by `napto check --full` and `napto mc` after.
- **Reproduce:** `make -C blocks/apf/attempts A=a28` (runs `napto check --block apf --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_sized_params.spice --corners tt,ss,ff` and `napto mc` with the same files).
- **Kept?** not kept: better at tt/ss/ff (flatness 0.55/0.66/1.24 dB, phase 2.8/3.0/3.7 deg) but Idd 257 uA at ff@85C (a hard row) and phase fails at 11 of 19 conditions against A27's 9; with W back at 315 um the current passes and phase fails at 12.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| fp_low | <= 2 MHz | 1.03 | 0.93 | 1.18 |
| fp_high | >= 20 MHz | 23.1 | 22.5 | 23.9 |
| gain_level | -10 .. -9 dB | -16.8 ✗ | -16.7 ✗ | -16.8 ✗ |
| gain_flatness | <= 0.5 dB | 0.547 ✗ | 0.659 ✗ | 1.24 ✗ |
| phase_fp | <= 5 deg | 2.83 | 3.01 | 3.68 |
| thd | <= 3 % | 1.72 | 2.11 | 1.4 |
| noise | <= 40 nV/rtHz | 30.7 | 34.3 | 32.4 |
| idd | <= 250 uA | 103 | 78.8 | 137 |
| area | <= 0.02 mm2 | 0.0171 | 0.0171 | 0.0171 |
| fp_match (tt_mm, 30 runs) | <= 1 % | worst 6.68 % ✗ | | |

Monte Carlo fp_match per VC [%]: 0.55: 6.7, 0.6: 5.2, 0.65: 3.9, 0.7: 2.9, 0.75: 2.3, 0.8: 1.8; threshold estimate: 0.55: 5.5, 0.6: 4.3, 0.65: 3.2, 0.7: 2.4, 0.75: 1.8, 0.8: 1.4. Per run: gain level yield 0 %, flatness yield 33 % (worst 0.641 dB), phase yield 100 % (worst 4.75 deg).

