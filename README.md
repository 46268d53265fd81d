# napto

A tunable MOSFET-C first-order all-pass section (phase shifter) on the open SKY130 process at a
0.9 V supply, and `napto`, the Python tool that keeps its behavioural model and its transistor
netlist honest with each other. Theory: Metin, Herencsar, Cicekoglu, *A Low-Voltage
Electronically Tunable MOSFET-C Voltage-Mode First-Order All-Pass Filter Design*.

## Set-up on a fresh machine (two commands)

    make all     # makes .venv (pinned numpy, scipy, matplotlib, PyYAML, optuna, pymoo, pytest),
                 # draws the apf layout, runs DRC and LVS, writes and checks its LEF, extracts it,
                 # characterises the section (schematic and extracted) at tt, ss, ff and
                 # writes docs/datasheet/apf.md
    make test    # the test suite; .ci/run calls exactly this

Needs python3 (3.11+), ngspice, xschem, Magic, netgen, KLayout, OpenVAF, and the sky130A kit
under `$PDK_ROOT` (default `/opt/pdk`; `PDK`, if set, must be `sky130A`). `.ci/run` installs from
Debian's packages whatever of these is missing and a package exists for; OpenVAF and the kit come
from no registry, so a machine without them gets one line saying so. Nothing of the kit is copied
into the repository: a trimmed per-corner model include is generated under `build/models/` at run
time, named by a content key of the kit files it is made from.

How runs are kept apart: each napto process owns a folder under `build/run/` and every ngspice
deck, engine worker and planted fault gets a new folder inside it, so two commands in one
checkout (a designer's check beside a helper's faults run) never share a deck. Reports, models
and compiled Verilog-A are written whole under unique temporary names and renamed. Every deck
states ngspice's iteration limits (`itl1`, `itl2`, `itl4`, gmin and source stepping) and runs one
thread; no limit anywhere is in seconds (a run that exceeds a count is reported failed). A deck
on a local-mismatch corner (`tt_mm`, ...) is re-read with the spec's stated seed (`mm_seed`).
The tools run with HOME under `build/home/`, so none reads or writes your dotfiles; `make clean`
removes all of `build/`.
Results (check reports, agreement, Monte Carlo, planted faults, the DRC and LVS verdicts, the
unmet list, fit, oscillator and sizing reports) go to one results folder, `build/` unless the
environment variable `NAPTO_RESULTS` names another, and `napto unmet` reads that folder. The
tests write their results to a folder of their own (a temporary folder the test run names in
`NAPTO_RESULTS`, which the commands they start inherit), so a figure a test plants is never read
as the design's; they read the products under `build/` (the drawn layout, its extraction, the
trimmed models, the compiled Verilog-A) where they are. A test run that changes, adds or
removes a results file under `build/` (or a committed report in `docs/reports/`) fails, naming the
files.

## Where things are

| what | where |
|---|---|
| the section's specification (one file, judged by `napto check`) | `blocks/apf/spec.yaml` |
| schematic (xschem, kit symbols) | `blocks/apf/apf.sch` |
| netlist used by simulation and LVS, made from the schematic | `blocks/apf/apf.spice` (`make netlist`) |
| layout script (Magic Tcl, reads `apf_params.spice` and the netlist's unit counts) | `blocks/apf/layout/apf.tcl`, `geometry.tcl` |
| DRC, extraction scripts; layout picture | `blocks/apf/layout/drc.tcl`, `extract.tcl`; `docs/datasheet/img/apf_layout.png` |
| LEF view: Magic script, KLayout check against the GDS | `blocks/apf/layout/lef.tcl`, `lef_check.py` |
| benches: ngspice control scripts, fixtures | `blocks/apf/bench/` (`op`, `ac`, `noise`, `thd`, `passives`) |
| datasheet (generated) | `docs/datasheet/apf.md` |
| hand analysis: why the failing rows fail | `docs/hand-analysis.md` |
| design attempts on the failing rows (netlists, sizes, benches; `make -C blocks/apf/attempts` reruns them); the chosen one's xschem schematic | `docs/apf-attempts.md`, `blocks/apf/attempts/`, `blocks/apf/attempts/chosen/apf_chosen.sch` |
| oscillator: schematic, spec, benches | `blocks/osc/` (`osc.sch`, `osc_amp.sch`, `osc_bias.sch`, `spec.yaml`, `bench/`) |
| oscillator: hand analysis, measured state | `docs/osc-analysis.md` |
| Verilog-A views, agreement limits | `blocks/apf/veriloga/apf.va`, `blocks/osc/veriloga/osc_amp.va`, `blocks/apf/agree.yaml` |
| sizing space, planted faults | `blocks/apf/size.yaml`, `blocks/apf/faults.yaml` |
| behavioural model: paper eqs. (5)-(21) and a nodal solve | `napto/model/allpass.py`, `napto/model/nodal.py` |
| runner (one for every command), trimmed models | `napto/ngspice.py`, `napto/pdk.py` |
| layout glue: GDS, DRC counts, LVS verdict, LEF view and its check, extracted view for the benches | `napto/layout.py` |
| block benches and measurements | `napto/blocks/apf.py`, `napto/measure.py` |
| tests, test inputs the project writes, files from elsewhere | `tests/`, `tests/cases/`, `tests/fixtures/` |

## Commands

    napto check --block apf [--corners tt,ss,ff] [--short] [--full] [--view sch|pex]
    napto layout gds|drc|lvs|lef|pex
    napto fit --corner tt --vc 0.45:0.9:10
    napto datasheet --block apf [--corners ...]
    napto size --trials 60 --seed 3 [--moo] [--jobs N]
    napto agree --corners tt,ss,ff --view sch|pex [--short]
    napto osc --vc 0.7 --cycles 40 [--corner tt]
    napto check --block osc --corners tt,ss,ff [--short]
    napto mc [--runs 30 --seed 1 --corner tt_mm] [--netlist N] [--params P]   (defaults: the spec's conditions.mc)
    napto faults --block apf
    napto unmet [--block apf,osc] [--results build] [--gate | --add-met]

- `check` runs the benches at each condition (in parallel, one ngspice process per deck) and
  prints the spec table: row, brief figure, project limit, the measured value per corner,
  the worst margin and pass/fail; it exits 1 if any row fails, 2 on an error. A failed or
  non-converged simulation is printed as `FAILED*` with its reason, never as a number. A figure
  measured at every VC (`over_vc` in the spec: the tuning range's ends, the worst over the grid,
  or the worst over the VCs whose fp is in the band) fails its row at a condition where any VC of
  the grid has no figure: a section that is not an all-pass there, an oscillator that does not
  start. The JSON report holds each such figure at every VC.
  Conditions are `proc[@TEMPC][@VDDV]`, e.g. `ss@-40C@0.855V`; `--full` runs the spec's
  full set (process, R/C corners, -40/27/85 C, supply ±5 %). The apf's supply row reads the
  supply as the benches applied it, not the condition's setting: every deck that powers the
  block (op, ac and noise at each VC's operating point, thd at its lowest and highest over the
  transient) prints V(VDD) - V(VSS), and the row judges each of them, so a fixture that drives
  another supply fails it; a deck that failed or printed no supply leaves the row no figure
  (it fails). The passives deck holds no block and no supply; the oscillator has no supply row.
- For the oscillator, `check` first prints its figures at every VC and corner: frequency with
  the model's prediction beside it, the slave's fp and fp / f, amplitude, quadrature error,
  start-up, THD and current. The rows take their worst. The table and a PNG of frequency,
  amplitude, quadrature and THD against VC go to `build/check/osc[_short]_per_vc.{txt,png}`.
- `fit` extracts Rmos(VC) (VCR gds at Vds = 0), RO and k (operating point of the buffer), and
  from AC probes of the internal nodes at six frequencies (one least-squares problem over
  every VC) Cin, the gates' resistance Rg, the Miller Cyx, Cx, the buffer's own delay tau (the
  paper's eq. 10 beta(s)) and OUT's wiring to ground and to IN; prints the table, writes
  `build/fit/apf_<corner>.json` and a PNG of Rmos(VC) and fp(VC).
- `datasheet` is `check` at full length plus the datasheet page with Bode plots, fp(VC) and
  the output spectrum (small PNGs in `docs/datasheet/img/`).

- `size` searches the sizes in `blocks/apf/size.yaml` (buffer W/L, VCR W/L, MiM cell, resistor
  unit) with Optuna TPE, or pymoo NSGA-II with `--moo` (worst flatness, current and area as
  objectives, the other rows as constraints). The objective is the spec itself: each row's
  violation, normalised by its limit and weighted by its `weight` in `spec.yaml`. The search
  starts from the committed sizes and from the model's flat-gain point (C from k m C/(C + Cin) = 2,
  VCR width from the model's fp at VC = 0.9 V, ss). It writes `build/size/apf_params.spice`
  (check it with `napto check --params build/size/apf_params.spice`), `build/size/size.json`
  and a PNG of the history or the Pareto front, and names the rows no candidate met.
  The same `--seed` gives the same design with any `--jobs`.

- `agree` holds the behavioural model (fitted at each corner) and the Verilog-A view
  (`blocks/apf/veriloga/apf.va`, compiled with OpenVAF, its parameters from the fit) against
  the transistor view: the schematic netlist (`sch`) or the extracted layout (`pex`, once
  `make pex` has made it). It compares the -90 degree frequency of the model with the
  transistor's at every VC in the band, and the Verilog-A gain and phase from fp/10 to 3 fp
  (the largest difference at every sweep point in that band and at its two ends, read between
  sweep points).
  Then the oscillator: the transistor oscillator (with the extracted sections under `pex`; the
  amplifier has no layout yet) against the model's prediction and against its Verilog-A view
  (two `apf_va` and two `osc_amp_va`, wired as `osc.sch`; the amplifier's parameters fitted
  from its AC bench, at the amplitude-control level where the cell runs, and a large-signal
  bench). The VCR law in both is EKV with the
  threshold's fall with |Vds| (eta, from the VCR bench `blocks/apf/bench/vcr.spice`): at low
  VC the VCR is in weak inversion and the oscillation's swing raises its conductance by about
  8 %, which moves the frequency by as much; the model takes it as a describing function
  (limiter level from the amplifier, swing harmonic by harmonic through the section).
  Limits in `blocks/apf/agree.yaml`; tables, JSON and PNGs (Bode overlays, f(VC) of the
  three oscillator views) under `build/agree/`.

- `osc` runs the transistor-level quadrature oscillator (`blocks/osc/`: two apf cells and two
  copies of one AC-coupled differential amplifier `osc_amp`, driven at INP between S1 and S2
  and at INN between S2 and S1, so their excess phases cancel in the quadrature, sharing an I/Q
  amplitude control through their AGC pins) from a supply ramp, and prints frequency,
  amplitude, quadrature error, start-up time, current and THD beside the model's predicted
  frequency (sections from the apf fit, the two amplifiers from their AC bench at each level of
  the amplitude control, the limiter level and the VCR's describing function for the settled swing;
  `napto/blocks/osc_model.py`); PNG of I/Q and the Lissajous figure under `build/osc/`.
- `mc` is a fixed-seed local-mismatch Monte Carlo (`tt_mm`) of the rows where matching matters.
  Each run is one section. Gain level, flatness and phase at fp are judged in every run (mean,
  sigma, worst, yield, histograms under `build/mc/`); `fp_match`, the 1-sigma spread of fp between
  two sections (sqrt(2) std/mean of fp over the runs, at every VC whose nominal fp is in the band),
  is judged across them and printed per VC beside a second estimate made another way: the spread
  of the VCR's effective threshold (V(X) + vth, from each run's operating point) times the nominal
  d ln fp/dVC. Run r uses seed + r, so the numbers do not depend on `--jobs`. With `--netlist`
  and/or `--params` it runs a design attempt (`blocks/apf/attempts/`) and writes its report under
  `build/mc/attempts/`, which `napto unmet` never reads.
- `layout` draws the section (`gds`: Magic, the kit's device generators, every wire drawn by
  the script: buffer pair as 18-finger devices, M1 in an isolated p-well in deep n-well with
  its n-well ring, the native VCR, R1/R2 as 28 interleaved res_high_po units between two
  dummies, the MiM cell, one met3 bus track per net, the ports defined in the order of the cell's
  interface `VDD VSS IN VC OUT`), checks it (`drc`: Magic `drc(full)` and KLayout
  `sky130A_mr.drc` with FEOL, BEOL and off-grid, counts per rule, non-zero exit on any; `lvs`:
  netgen with the kit's setup, whose W and L tolerance is 1 %, failing on anything but a unique
  match, on a property error, on a black box of our own, and on pins that differ by name or by
  order: netgen matches pins by name, so the step also compares the extracted subcircuit's port
  list with the schematic netlist's `.subckt apf` line, in order, since benches, the oscillator
  and the Verilog-A view connect by position), writes its LEF view (`lef`: Magic `lef write
  -pinonly` from the drawn layout, each port a pin on the area of its label on the met3 bus
  track, with its direction and use, and every other drawn shape an obstruction; then checked
  against the GDS by KLayout: the macro's SIZE and ORIGIN are the layout's bounding box to half a
  database unit, its pins are the cell's ports VDD VSS IN VC OUT, no more and no fewer, each on
  the layer of its port's label and inside that label's shape, no obstruction over a pin, and
  every routing layer drawn has obstructions that, with the pins, cover all of it; verdict in
  `lef.json`, non-zero exit and one line on any mismatch) and extracts it (`pex`: R and C; the
  extraction's port order must be the interface's, the fingers are oriented like the schematic's
  devices, and the p-well / deep n-well junction is added from the layout's well area with the
  kit's pw2dn law). A step whose tool did not run fails: each step removes its old report,
  verdict JSON and extracted netlist before its tool runs, checks the tool's exit status and
  reads only a whole report of this run (netgen's final result, Magic's last line and DRC total,
  KLayout's whole report database, the GDS stream's end record, the LEF Magic wrote); anything
  less is one line saying the step did not run, exit 2, and no verdict left (`napto unmet` then
  lists it as not run). A check that checked nothing did not run either: a zero from it is no
  pass. The KLayout report must list every rule category the kit's deck writes in each of its
  three groups (the `.output` calls directly inside its `if FEOL`, `if BEOL` and `if OFFGRID`
  blocks, read from the deck itself: 68, 48 and 75 rules; the deck lists a rule it ran whether
  or not it found an error), so a run without a group's switch, or with switch names the deck
  does not know, fails naming the group. Magic must have read every cell it loads (where it
  cannot, it makes an empty cell and checks that), and the cell its DRC checked must have the
  drawn layout's bounding box to one internal unit (0.005 um). `napto check --view pex` runs the same benches on the extraction; the
  area row is then the layout's bounding box. Products in `build/layout/apf/`.
- `unmet` prints the one list of what is not met yet, judged against the spec, never against
  what a results file says of itself. It reads this run's JSON in the results folder (`build/`,
  or `$NAPTO_RESULTS`; check, mc, agree, DRC, LVS, LEF, faults) and the committed full corner
  set's reports (`docs/reports/`, written by `make check-full`: `apf_full.json`,
  `apf_pex_full.json`, `osc_full.json`, `agree_*_full.json`), and lists:
  - every spec row that fails at any condition the spec names (`corners_ci` from this run,
    `corners_full` from the committed reports) or at any VC of the spec's grid, in every view, with
    its figure at each failing condition, its limit (the specification's figure) and the design attempts
    recorded for it (`blocks/<block>/attempts.yaml`, links into docs/). Whether a row is judged at
    a condition, and at which VCs, is the spec's to say: a cell a report marks "not judged here",
    a VC missing from the grid, or a band row's VC left out though its fp lies in the band, fails;
  - the oscillator's frequency range with the extracted sections (the agreement's transistor
    oscillator), as the view `pex sections`;
  - every agreement quantity at every corner its limit names (`blocks/apf/agree.yaml`; `all`
    means the spec's CI corners: tt from this run, ss and ff from the committed agreement);
  - every Monte-Carlo row the spec names (`conditions.mc.rows`) under 100 % yield (fp_match:
    past its limit at any in-band VC, judged again from the runs' fp the report keeps), and a
    Monte Carlo run with other runs, seed or corner than the spec's;
  - DRC and LVS that are not clean, a LEF view that does not match the GDS, and planted faults
    that are missed;
  - whatever is absent ("not run"), made on another design ("stale": each report carries a design
    key of its netlists, sizes, benches, the spec's conditions and the measuring code,
    `napto/keys.py`), and every item of the manifest of deliverables (blocks, cells, views,
    benches, faults, commands, the next release) that is not built.
  It exits 0 when the list is empty, 1 when it is not, 2 on an error (a results file that exists
  but is not whole). `make unmet` runs it.
  What was met at the last landing is held in a committed ledger per block,
  `blocks/<block>/met.yaml`: view (as the list names them) -> row (spec row, agreement quantity,
  Monte-Carlo row) -> source -> the conditions where it was met; `ci` is this run's results (CI's
  short benches at the spec's CI corners, its Monte Carlo and agreement), `full` the committed full
  reports, kept apart because their benches differ. A cell of the ledger that is missed now, in
  any results file that judges it, or not run now (file, condition, row or VC absent) heads the
  list as "met at the last landing, missed now", with its figure. `napto unmet --gate` prints that
  section alone and exits 1 when it is not empty, 0 when it is, 2 on an error (a ledger not of its
  form among them). A results file made on another design (its design key is not today's) judges
  nothing: a cell held only by such a file is lost as "not judged", naming the file, so a change
  of the design that moves a figure only the full corner set holds fails the gate until
  `make check-full` makes the full reports again on it, and then the gate judges the new figures.
  `napto unmet --add-met` (`make ledger`) adds every cell met now (only from results made on
  today's design) and never removes one: a cell leaves the ledger only by an edit of the file. A
  test holds that the ledger is not behind the committed full reports and that these are made on
  today's design, so a report regenerated on a worse design fails the gate instead of moving what
  is held.
- `faults` builds the planted faults of `blocks/apf/faults.yaml` in run folders of their own
  (under `build/run/`) and shows each is caught by the check named for it, for the right reason:
  a spec row catches a fault by a flip (it passes on the good design and fails on the faulty one),
  by a margin (the good design already fails it, and the fault makes it worse by more than the
  fault's stated `worse_by`, itself above the Monte-Carlo spread of that figure), or because the
  faulty circuit has no figure at all (not an all-pass); a failed simulation is never a catch.
  LVS catches the layout faults and a netlist change the layout does not follow (the VCR widened
  in the netlist only, which no spec row sees; the VCR's W 2 % wider, just past the netgen setup's
  1 % tolerance; IN and VC swapped on the `.subckt apf` line); a DRC rule the spacing fault. A
  check whose tool did not run stops the run with its one line (neither caught nor missed). Netlist
  faults (M2 halved, M1's bulk on the substrate, an R2 unit shorted or open, the VCR's gate grounded
  or widened, its W 2 % wider, two ports swapped) and layout faults (R1 unit shorted, VCR gate open, MiM spacing cut, M2's source drop
  open, deep n-well left out). Report in `docs/faults.md`, results in `build/faults/apf.json`
  (read by `unmet`).

Make targets: `make check`, `make check-short`, `make check-full` (apf schematic and extracted,
osc, and the agreement of both views at tt, ss, ff; writes the committed `docs/reports/*_full.json`),
`make unmet`, `make ledger` (adds what is met now to `blocks/<block>/met.yaml`), `make fit CORNER=ss`,
`make size`, `make bench-engine`, `make agree`, `make agree-pex`, `make mc N=500`, `make faults`, `make datasheet`,
`make netlist`, `make gds`, `make drc`, `make lvs`, `make lef`, `make pex` (extraction, then the spec table
after extraction; a failing row is printed and does not stop `make all`), `make clean`.

## CI

`.ci/run` prints the design's status whole (apf spec tables of the schematic and of the
extracted layout at the spec's CI corners, the osc table, the Monte Carlo with the spec's runs
and seed, the agreement of both views at tt), runs the gates (DRC clean on both decks, LVS clean,
the LEF view matching the GDS, every planted fault caught: each writes its JSON result), builds
the unmet list from all of these and the committed full reports, then runs `make test` and takes
the unmet list again: a list that differs from the one before the tests fails CI (the diff is
printed). It ends with the summary, the unmet list whole with its row count, and the tests'
closing line. A row the design does not meet yet is not a gate (it is in the unmet list); a row
met at the last landing and missed now fails CI: the gate `napto unmet --gate` holds every row,
agreement quantity and Monte-Carlo row at every condition where the ledger
(`blocks/<block>/met.yaml`) says it was met, and a cell not run now, or held only by a report
made on another design, fails it too. An error while
producing the status or the list (exit 2, a traceback) fails CI.
The tests gate on what must hold: the model against the nodal solve,
the trimmed models against the full library, bench sanity, every figure of the apf spec table
that `napto check --short` reports at tt, ss and ff (at every VC of the grid and as the row's
value) against decks of the tests' own (`tests/test_figures_apf.py`: the kit's full library, an
own bench and own readings: `.tf` DC gain, `.pz` poles for the phase at fp, the -90 degree
crossing on a 200-point-per-decade sweep, a transient with ngspice's Fourier, and the layout's
bounding box read by KLayout; each tolerance stated there, all far inside a factor of 2 or a
change of sign), every figure of the oscillator's table against an independent simulation and
reading at the tuning range's ends at tt, ss and ff (`tests/test_figures_osc.py`: a periodogram
for the frequency, a least-squares fit of harmonics 1-9 for amplitude, THD and quadrature, the
mixed-down envelope for start-up, the section's own AC deck for tracking), every figure of the
agreement (`napto agree --short`: the model's fp error, the Verilog-A view's gain and phase errors
at every VC and their worst at tt, ss and ff on the schematic and at tt on the extraction, the
oscillator's model and Verilog-A frequency errors at VC 0.5 at tt, ss and ff) against decks of the
tests' own (`tests/test_figures_agree.py`: the kit's full library, the Verilog-A views compiled
there by OpenVAF with the fitted parameters the agreement used, a 200-point-per-decade sweep, the
model's transfer solved for its -90 degree point, the oscillators' frequencies from a periodogram;
each tolerance inside half of every figure it holds), agreement at tt, every planted fault
caught, Monte-Carlo reproducibility and the gain level in every run, sizing determinism and worker
failure handling, and one-line errors for bad input.

## State of the design

`make unmet` lists everything not met, with figures and recorded attempts; `docs/datasheet/apf.md`
has the measured table. The tuning range is read from the transistor's own AC response (its -90
degree frequency over VC), only where the section is an all-pass: the phase starts near 0, falls
steadily through -90 degrees and on to 3 fp, and the gain up to 3 fp stays within 6 dB of its DC
value (`allpass_window_db`). A VC where it is not has no fp, and the fp, gain, flatness, phase
and noise rows fail at that condition: at -40 C from VC 0.675 (ss), 0.725 (tt) and 0.8 V (ff) up
(the zero leaves the right half plane and the gain dips into a notch), at fs at VC 0.9 V (the gain
moves 6.8 dB), and after extraction at ss from VC 0.875 V up (6.2 and 6.85 dB). The phase row is
read at the transistor's own dominant pole. In short, on the schematic the tuning range (0.12 ..
22.3 MHz at ss), THD, noise, current and area rows pass at tt, ss and ff; the gain level (-16.8 dB against the specification's
-10 .. -9 dB), gain flatness up to 3 fp (1.35 / 3.74 / 0.74 dB at tt / ss / ff) and the phase at
fp (8.5 / 8.3 / 7.3 deg) do not. `docs/hand-analysis.md` shows why: at 0.9 V the two stacked lvt
devices run in weak inversion, and the buffer's input capacitance and output resistance bound the
flatness at the top of the band. After extraction the same three fail by more (flatness 3.15 /
1.72 dB, phase 11.8 / 10.4 deg at tt / ff) and at ss the section is no all-pass at the top of the
band (above); the datasheet's budget table shows what each class of parasitic costs (the
capacitance of the routing and of M1's well most). The full corner set adds -40 C (flatness, THD,
the top of the band), fs (VC 0.9 V), the top of the band at ss and 85 C (19.4 MHz) and the current at sf
and 85 C (`make unmet`).
Two sections do not match: over the Monte Carlo fp spreads 10.8 % (VC 0.55) to 2.8 % (VC 0.8)
between two sections (`fp_match`, limit 1 %), the VCR's threshold over the band's slope.
`docs/apf-attempts.md` records 29 design attempts on these rows. The chosen one (A27, an xschem
schematic under `blocks/apf/attempts/chosen/`, not yet the block: its layout comes next) holds the
current (37-247 uA) and an all-pass at every VC at all 19 conditions of the full set and meets
phase at fp at tt, ss and ff (4.6 / 2.2 / 4.8 deg); flatness (1.12 / 0.06 / 1.87 dB), the level
(m = 6 kept: -10 .. -9 dB holds only alone, A07) and fp_match (6.6 %, its per-section bias loop)
still fail.
The oscillator runs from 1.20 to 15.8 MHz at tt (VC 0.5 to 0.9 V), and from 0.76 to 15.2 MHz at
ss. Its quadrature error is below 0.04 deg at tt, ss and ff, its THD at most 7.6 %, and it starts
in 30 of 30 local-mismatch samples (the `mismatch` row; their quadrature error stays below 3 deg).
The amplifier (`osc_amp`, `docs/osc-analysis.md` s.10-13) has:
- an I/Q amplitude control (s.13): weak-inversion detectors on each cell's limiter input, joined
  between the two cells through their AGC pins, so the sum of I and Q squared has no ripple at 2f
  and the control can be fast. Above a threshold it lowers stage 1's tail current, which holds
  the loop gain at one before the limiter compresses: THD 7.3 / 7.6 / 3.5 % at tt / ss / ff
  (14.9 / 11.3 / 10.3 % with the limiter alone);
- two couplings, so an offset passes at most two stages (gain about 13) before one blocks it, and
  a power-on reset whose edge two inverters square (PS), holding the couplings and the detector
  gates at their bias for the first 0.7 us and then letting go at once (s.13.4);
- a flipped voltage follower into the next section (low output resistance: the top of the band);
- a replica of the section's VCR in series with each input, its gate on VC, bypassed while the
  loop powers up. The small MiM behind it (s.12) is gone: with the amplitude control the loop runs
  linear, and the pole's lag cost the top of the band at ss (14.73 MHz with it, 15.29 without);
  the parasitic mode it kept out did not come back, since a linear control lets the mode of
  highest loop gain win.

It starts in 1.10 / 1.50 / 1.05 us at worst (tt / ss / ff) from the supply ramp. It is not yet a
signed-off block (`napto check --block osc`, full benches): at tt, ss and ff two rows fail,
master-slave tracking at one VC (the `tracking` row, -19 / +17 % at VC 0.5; s.9, s.13.5) and the
current at ff (639 uA against the row's 600 uA, the limit it was first given; s.14); the full
corner set adds more (`make unmet`).

The model predicts the oscillator's frequency within 4.3 % at every VC and corner (full check),
and the Verilog-A view within 4.3 % (`napto agree`, schematic). With the extracted sections the
figures are 4.4 % and 4.97 % (ff, VC 0.9: 0.03 point inside the limit), and the top of the band
with the extracted sections is 14.84 / 14.25 MHz at tt / ss: the unmet list judges f_low and
f_high on that oscillator too (view `pex sections`), and both miss the 15 MHz row. Both take the
amplitude control from the loop bench,
which steps a current drawn from each cell's AGC pin: the model's frequency is where the
controlled loop gain is one, and the Verilog-A amplifier (no detector of its own) is fitted at the
level where the cell runs. Over the rest of the full corner set (`docs/reports/osc_full.json`, every
VC simulated whatever the model predicts) the oscillator does not start at fs (VC 0.5, 0.8, 0.85,
0.9 V) nor at 0.855 V (VC 0.8 to 0.9 V), and at -40 C its records at VC 0.8 and 0.85 V hold too few
cycles to measure; f_low is 2.95 MHz at sf and 2.28 MHz at 85 C, f_high 13.9 MHz at 85 C and 14.8
MHz at 0.945 V, the current 791 / 839 / 614 uA at sf / 85 C / 0.945 V, and 90 / 40 / 40 % of the
mismatch samples start at sf / fs / 0.855 V.
The other amplifier directions are measured in `docs/osc-analysis.md` and were not kept:
- amplitude control from one signal, on stage 1's tail (s.11.4): THD 1.3-2.1 %, but start-up 13-22 us;
- a coupling before every stage (s.7): it has a slow mode, s.10.2;
- a DC-coupled native input pair, a VC-tracked input coupling and a power-on kick (s.8).
Compared at the same oscillation frequency, as a master locked to a reference runs (the next
release's digital lock), the slave's fp follows the oscillator within 3.2 % at ss and ff over the
whole band. The amplifiers' phase is set mostly by poly and MiM time constants, so at one frequency
it is nearly the same at every corner. That is the `tracking_locked` row, which passes; the equal-VC
`tracking` row stays and fails (`docs/osc-analysis.md` s.9, with a loop-gain bench,
`make -C blocks/osc loopgain CORNER=ss VC=0.7`).

## Notes on packages

- The simulation engine is ngspice itself: `napto check` runs `ngspice -b` decks in parallel;
  `napto size` keeps persistent `ngspice -p` (pipe mode) workers that loop `alterparam` +
  `reset` + the bench control scripts (`napto/engine.py`). InSpice's shared-library ngspice
  was not used: the version pip picks on this machine's Python 3.11 does not import (it needs
  Python 3.12), and the pipe-mode workers give the same persistence with the stock ngspice.
  `docs/engine-benchmark.md` has the measured speed-up.
