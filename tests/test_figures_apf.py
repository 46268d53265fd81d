"""Every figure of the all-pass section's spec table, held against an independent measurement.

The section's own figures are what `napto check --block apf --short` reports at tt, ss and ff:
the same characterisation and the same JSON report (written to a temporary folder, never into
build/check), once for the module. The independent figures come from decks this test writes itself
(tests/cases/independent/apf_figures.spice): the kit's full model library (sky130.lib.spice,
section tt/ss/ff, not the trimmed include the benches use), the committed netlist and sizes, a
bench of its own (the spec's supply, an input bias of half of it, the spec's load, 27 C) and
readings of its own:

  supply         the supply node's voltage in the operating point (and the spec's supply)
  fp_low/high    the -90 degree crossing of an AC sweep at 200 points per decade, at every VC
                 (lowest and highest over VC: both ends, so a minimum reported for a maximum shows)
  gain_level     ngspice's DC transfer function (.tf), no frequency sweep
  gain_flatness  the largest |gain - DC gain| up to 3 fp on that dense sweep, 3 fp included
  phase_fp       |phase + 90| at the dominant pole found by ngspice's pole-zero analysis (.pz),
                 where the section reads it from a rational fit of its AC response
  noise          .noise at the spec's frequency
  thd            the VC where the phase at the spec's THD frequency crosses -90 degrees (found on
                 a 2.5 mV grid of VC), a transient there, ngspice's own Fourier analysis of the
                 last period (1024-point grid, harmonics 2-9)
  idd            -i(VDD) in the operating point
  area           schematic view: the device-footprint rule counted here device by device (an
                 estimate has no measurement; this holds the reported number to its rule);
                 the layout (the figure of the extracted view): the bounding box of the drawn
                 GDS as KLayout reads it, against the one the layout step reports

Every VC-wise figure is compared at every VC of the grid, so a figure moved to another VC fails
wherever the figure changes with VC (the supply current does not), and the row's reported value (the worst, lowest or highest over VC) against the same reduction
of the independent figures. Each tolerance is stated where it is used; all of them are far
inside a factor of 2 either way and a change of sign.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml

from independent import kit_library, outside, tolerance_text, vc_disagreements
from napto.ngspice import FATAL, HARMLESS, LIMITS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "independent"
BLOCK = ROOT / "blocks" / "apf"
SPEC = yaml.safe_load((BLOCK / "spec.yaml").read_text())
COND = SPEC["conditions"]
ROWS = {r["id"]: r for r in SPEC["rows"]}
CORNERS = ("tt", "ss", "ff")
TEMP_C = 27.0            # a condition named by its process alone (tt, ss, ff) runs at 27 C
AC_PPD = 200             # the independent AC sweep's points per decade (the section's: 40)
VSCAN_STEP = 0.0025      # V: the grid on which the THD bias is looked for
THD_SETTLE = 20          # cycles of the THD stimulus before the period Fourier reads
THD_SPC = 256            # transient steps per cycle


def vc_grid() -> list:
    """The spec's short VC grid (what `napto check --short` runs)."""
    g = COND["vc_sweep"]
    return [round(float(v), 4) for v in np.linspace(g["from"], g["to"], g["points_short"])]


# ----------------------------------------------------------------------------------------------
# the independent deck: written, run and read here

def independent_deck(corner: str, vcs) -> str:
    vdd, fin = COND["vdd"], COND["thd_frequency"]
    fn = COND["noise_frequency"]
    scan = np.arange(COND["vc_sweep"]["from"], COND["vc_sweep"]["to"] + VSCAN_STEP / 2, VSCAN_STEP)
    lst = lambda xs: "( " + " ".join(f"{x:.6g}" for x in xs) + " )"  # noqa: E731
    return "\n".join([
        f"* apf figures, independent deck, corner {corner}, {TEMP_C:g} C",
        f'.lib "{kit_library()}" {corner}',
        ".options " + " ".join(f"{k}={v}" for k, v in LIMITS.items()),
        f'.include "{BLOCK / "apf_params.spice"}"',
        f'.include "{BLOCK / "apf.spice"}"',
        f".temp {TEMP_C:g}",
        f".param vdd_v={vdd:.6g} vcm={vdd / 2:.6g} vamp={COND['thd_amplitude']:.6g} fin={fin:.6g} "
        f"cl={COND['load_cap']:.6g}",
        ".control",
        f"set vcs = {lst(vcs)}",
        f"set vscan = {lst([round(v, 4) for v in scan])}",
        f"set ppd = {AC_PPD}",
        f"set fnoise = {fn:.6g}",
        f"set fnoise2 = {2 * fn:.6g}",
        f"set fin_v = {fin:.6g}",
        f"set tstep = {1 / (fin * THD_SPC):.6g}",
        f"set tstop = {(THD_SETTLE + 1) / fin:.6g}",
        ".endc",
        (CASES / "apf_figures.spice").read_text(),
        ".end", ""])


def tool_env(home: Path) -> dict:
    home.mkdir(parents=True, exist_ok=True)
    return {**os.environ, "HOME": str(home), "OMP_NUM_THREADS": "1"}


def start_deck(corner: str, folder: Path, vcs):
    """Write the deck and its .spiceinit into *folder* and start ngspice there (not waited for)."""
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(independent_deck(corner, vcs))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    out, err = open(folder / "ngspice.log", "w"), open(folder / "ngspice.err", "w")
    p = subprocess.Popen([shutil.which("ngspice"), "-b", "deck.spice"], cwd=folder, stdout=out,
                         stderr=err, stdin=subprocess.DEVNULL, env=tool_env(folder / "home"))
    return p, (out, err)


def first_crossing(f, y, level):
    """The first frequency where y falls through *level*, linear in ln f; None if it never does."""
    idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    t = (level - y[i]) / (y[i + 1] - y[i])
    return float(math.exp(math.log(f[i]) + t * (math.log(f[i + 1]) - math.log(f[i]))))


def at(f, y, f0):
    """y at f0, linear in ln f (f0 must lie inside the sweep)."""
    assert f[0] <= f0 <= f[-1], f"{f0:.4g} Hz is outside the independent sweep"
    return float(np.interp(math.log(f0), np.log(f), y))


def read_independent(corner: str, folder: Path, rc: int, vcs) -> dict:
    """The independent figures of one corner: {vc: {...}} per VC, and the corner's THD."""
    log = (folder / "ngspice.log").read_text()
    bad = [ln for ln in (log + (folder / "ngspice.err").read_text()).splitlines()
           if FATAL.search(ln) and not HARMLESS.search(ln)]
    assert rc == 0 and not bad and "IND done" in log, \
        f"independent deck {corner} failed: {bad[:1] or rc}; log in {folder / 'ngspice.log'}"
    recs = {}
    for ln in log.splitlines():
        m = re.match(r"IND (\w+) vc=(\S+)(.*)$", ln)
        if m:
            kv = dict(t.split("=", 1) for t in m.group(3).split() if "=" in t)
            recs.setdefault(m.group(1), {})[round(float(m.group(2)), 4)] = kv
    poles = {}
    for block in re.findall(r"IND pz vc=(\S+)\n(.*?)IND pzend", log, re.S):
        poles[round(float(block[0]), 4)] = [complex(float(a), float(b)) for a, b in
                                            re.findall(r"pole\(\d+\) = (\S+?),(\S+)", block[1])]
    per = {}
    mult = COND["flatness_band"]
    for v in vcs:
        op, tf, nz = recs["op"][v], recs["tf"][v], recs["noise"][v]
        d = np.loadtxt(folder / recs["ac"][v]["file"], skiprows=1, ndmin=2)
        f, gdb, ph = d[:, 0], d[:, 1], d[:, 2]
        fp = first_crossing(f, ph, -90.0)
        assert fp is not None, f"independent deck {corner}: no -90 degree crossing at VC {v}"
        g_dc = 20 * math.log10(abs(float(tf["gain"])))
        top = mult * fp
        sel = f <= top
        flat = max(float(np.max(np.abs(gdb[sel] - g_dc))), abs(at(f, gdb, top) - g_dc))
        real = [p for p in poles[v] if p.real < 0 and abs(p.imag) <= 1e-3 * abs(p)]
        assert real, f"independent deck {corner}: no real pole at VC {v}"
        f_pole = min(abs(p) for p in real) / (2 * math.pi)
        assert float(nz["f"]) == pytest.approx(COND["noise_frequency"], rel=1e-9)
        per[v] = {"fp": fp / 1e6, "gain_dc": g_dc, "flat_dev": flat, "f_pole": f_pole,
                  "phase_err": abs(at(f, ph, f_pole) + 90.0), "onoise": float(nz["onoise"]) * 1e9,
                  "idd": float(op["idd"]) * 1e6, "vdd": float(op["vdd"])}
    m = re.search(r"IND vthd found=(\d) vc=(\S+)", log)
    assert m and m.group(1) == "1", f"independent deck {corner}: the THD bias was not found"
    thd = re.search(r"THD:\s*(\S+)\s*%", log)
    assert thd, f"independent deck {corner}: no Fourier result"
    return {"per_vc": per, "vc_thd": float(m.group(2)), "thd": float(thd.group(1))}


# ----------------------------------------------------------------------------------------------
# area: the footprint rule counted here, and the layout's bounding box read by KLayout

def footprint_estimate_mm2() -> float:
    """The schematic's area estimate by its rule (docs of the area row: device footprints times
    the spec's routing overhead), counted device by device from the committed netlist and sizes:
      FET       W x (L + 2 x 0.29 um diffusion + 0.5 um)
      res_po    (w + 1.27 um) x (L + 2 x 2.2 um heads), w from the cell name (1p41 -> 1.41)
      MiM       (W + 2 um) x (L + 2 um) per cell"""
    sizes = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", (BLOCK / "apf_params.spice").read_text(), re.M))
    text = re.sub(r"\n\+", " ", (BLOCK / "apf.spice").read_text())
    val = lambda kv, k, d=None: float(sizes.get(kv.get(k, "").strip("'"), kv.get(k, d)))  # noqa: E731
    total, counted = 0.0, 0
    for ln in text.splitlines():
        if not ln.startswith("X"):
            continue
        model = re.search(r"(sky130_fd_pr__\w+)", ln).group(1)
        kv = {k.lower(): v for k, v in re.findall(r"(\w+)=('[^']*'|\S+)", ln)}
        mult = val(kv, "m", 1) * val(kv, "mult", 1)
        if "fet" in model:
            a = val(kv, "w") * (val(kv, "l") + 2 * 0.29 + 0.5)
        elif "res_high_po" in model:
            w = float(re.search(r"_(\d)p(\d+)$", model).group(0)[1:].replace("p", "."))
            a = (w + 1.27) * (val(kv, "l") + 2 * 2.2)
        elif "cap_mim" in model:
            a = (val(kv, "w") + 2) * (val(kv, "l") + 2) * val(kv, "mf", 1)
        else:
            raise AssertionError(f"no footprint rule for {model}")
        total += a * mult
        counted += 1
    assert counted == 3 + 30 + 1, counted      # 3 FETs, 28 resistor units and 2 dummies, one MiM
    return total * COND["area_overhead"] * 1e-6


def layout_area(work: Path) -> dict:
    """Draw the layout into *work* (the layout step), then read its GDS with KLayout."""
    from napto import layout
    info = layout.gds(work)
    p = subprocess.run([shutil.which("klayout"), "-b", "-r", str(CASES / "bbox.py"), "-rd",
                        f"gds={info['gds']}"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=tool_env(work / "home"))
    boxes = {m[0]: [float(x) for x in m[1:]] for m in re.findall(r"^BBOX (\S+) (\S+) (\S+) (\S+) (\S+)$",
                                                                   p.stdout, re.M)}
    assert p.returncode == 0 and "apf" in boxes, f"KLayout did not read {info['gds']}: {p.stderr[-300:]}"
    x1, y1, x2, y2 = boxes["apf"]
    return {"klayout_mm2": (x2 - x1) * (y2 - y1) * 1e-6,
            "reported_mm2": layout.layout_info(work)["area_mm2"]}


# ----------------------------------------------------------------------------------------------
# the module's one run of both sides

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Both sides once for the module: the independent decks (one per corner) and the layout
    run while the section's own short benches run, all under this process's CPU affinity."""
    for tool in ("ngspice", "klayout", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    tmp = tmp_path_factory.mktemp("figures_apf")
    vcs = vc_grid()
    procs = {c: start_deck(c, tmp / c, vcs) for c in CORNERS}
    try:
        with ThreadPoolExecutor(1) as ex:
            area = ex.submit(layout_area, tmp / "layout")
            from napto.check import characterise_block, write_report
            _, spec, _, labels, results = characterise_block("apf", ",".join(CORNERS), short=True)
            report = write_report("apf", spec, results, labels, True, folder=tmp / "report")
            rows = {r["id"]: r["results"] for r in json.loads(report.read_text())["rows"]}
            ind = {c: read_independent(c, tmp / c, p.wait(), vcs) for c, (p, _) in procs.items()}
            return {"rows": rows, "ind": ind, "layout": area.result(), "vcs": vcs}
    finally:
        for p, logs in procs.values():
            if p.poll() is None:       # only when the section's side failed first
                p.kill()
                p.wait()
            for f in logs:
                f.close()


def per_vc(figures, row_id: str, corner: str) -> dict:
    """The section's reported figure of *row_id* at each VC: {vc: number or None (not judged)}."""
    got = figures["rows"][row_id][corner]
    pv = got.get("per_vc")
    assert pv is not None, f"{row_id} @ {corner}: the report holds no per-VC figures ({got})"
    out = {}
    for k, v in pv.items():
        assert not isinstance(v, dict), f"{row_id} @ {corner}, VC {k}: {v}"
        out[round(float(k), 4)] = v
    return out


def reported(figures, row_id: str, corner: str) -> float:
    got = figures["rows"][row_id][corner]
    assert got["value"] is not None and not got["error"], f"{row_id} @ {corner}: {got}"
    return got["value"]


# ----------------------------------------------------------------------------------------------
# agreement: each tolerance (relative to the independent figure, plus an absolute part) and why

TOL = {
    # the same kind of source on two benches: any difference is another supply
    "supply": (1e-4, 0.0),
    # one -90 degree crossing read on the section's 40 and this test's 200 points per decade:
    # measured within 0.02 %; one VC step of the short grid moves fp by 12 % or more
    "fp": (0.01, 0.0),
    # .tf's DC gain against the AC sweep's first point (1 kHz): measured within 0.0001 dB; a
    # factor of 2 in gain is 6 dB, a sign 33 dB
    "gain_dc": (0.0, 0.02),
    # the section reads its 40-point-per-decade sweep up to the last point below 3 fp, this test
    # a 200-point sweep and 3 fp itself: the section's reading is lower by up to 0.019 dB (0.7 %)
    # where the gain still moves at 3 fp; the figures are 0.014 to 3.7 dB in the band
    "flat_dev": (0.03, 0.02),
    # |phase + 90| at the fitted pole against the one at ngspice's pole-zero pole: measured
    # within 0.06 deg; the figures are 3.9 to 8.4 deg in the band, one VC step moves them by
    # 0.24 deg or more there, and at the -90 degree frequency itself (the wrong point) it is 0
    "phase_err": (0.0, 0.15),
    # the same kind of noise analysis on two benches and libraries: equal to the printed digit;
    # one VC step moves the figure by 0.86 % or more
    "onoise": (0.005, 0.0),
    # -i(VDD) on two benches and libraries: equal to the printed digit
    "idd": (0.005, 0.0),
    # the section's VC for fp = 5 MHz is a log interpolation on the short grid, this test's a scan
    # of the phase at 5 MHz on a 2.5 mV grid: the VCs differ by 1 to 2 mV, which moves THD by
    # 0.6 to 0.7 % per mV (measured: the section 0.8 to 1.2 % below); an FFT of 13 cycles against
    # ngspice's Fourier of one period
    "thd": (0.05, 0.0),
    # the same rule on the same netlist, or the same bounding box read twice: only rounding
    "area": (1e-6, 0.0),
}


def tol_text(key: str) -> str:
    return tolerance_text(TOL[key])


def off(got: float, ref: float, key: str) -> bool:
    """Whether the section's figure *got* lies outside the tolerance of *key* around *ref*."""
    return outside(got, ref, TOL[key])


def disagreements(key: str, got: dict, ref: dict) -> list:
    """The VCs where the section's figures *got* ({vc: number or None}) are off the independent
    ones *ref* ({vc: number or None, None where the row does not judge that VC}), as lines."""
    return vc_disagreements(got, ref, TOL[key], "section")


def in_band(fp_mhz: float) -> bool:
    lo, hi = COND["fp_band"]
    return lo <= fp_mhz * 1e6 <= hi


def near_band_edge(fp_mhz: float) -> bool:
    return any(abs(fp_mhz * 1e6 / e - 1) <= TOL["fp"][0] for e in COND["fp_band"])


def independent_per_vc(figures, corner: str, key: str, band: bool) -> dict:
    """The independent figure at each VC; for a band row None where the independent fp lies
    outside the tuning band (as the row leaves it unjudged)."""
    per = figures["ind"][corner]["per_vc"]
    return {v: (p[key] if not band or in_band(p["fp"]) else None) for v, p in per.items()}


READING = {"fp_low": min, "fp_high": max}   # the tuning range's ends: the lowest and the highest fp


def worst(row_id: str, values) -> float:
    """The row's reading of several values: the lowest fp over VC for the tuning range's low end,
    the highest for its high end (as the specification's rows name them: held here, not read from
    the spec file, which a test below holds to the same), else the one with the least margin to
    the row's limit."""
    vals = [v for v in values if v is not None]
    if row_id in READING:
        return READING[row_id](vals)
    lim = ROWS[row_id]["limit"]

    def margin(v):
        return min(([v - lim["min"]] if "min" in lim else []) + ([lim["max"] - v] if "max" in lim else []))
    return min(vals, key=margin)


def hold(figures, corner, row_id: str, key: str, band: bool):
    """One VC-wise row at one corner: the section's figure at every VC of the grid and its
    reported value, each against the independent figure."""
    got = per_vc(figures, row_id, corner)
    ref = independent_per_vc(figures, corner, key, band)
    assert sorted(got) == sorted(ref), f"{row_id} @ {corner}: VCs {sorted(got)}, expected {sorted(ref)}"
    if band:   # a VC whose fp sits on a band edge may fall either side: judged by neither
        fps = figures["ind"][corner]["per_vc"]
        for v in [v for v in ref if near_band_edge(fps[v]["fp"])]:
            got.pop(v), ref.pop(v)
    bad = disagreements(key, got, ref)
    assert not bad, f"{row_id} @ {corner}: the section's figures are off the independent ones at\n  " + \
        "\n  ".join(bad)
    mine = worst(row_id, ref.values())
    value = reported(figures, row_id, corner)
    assert not off(value, mine, key), \
        f"{row_id} @ {corner}: reported {value:.5g}, independent {mine:.5g} ({tol_text(key)})"


# ----------------------------------------------------------------------------------------------
# the rows

@pytest.mark.parametrize("corner", CORNERS)
def test_supply_is_the_one_the_independent_bench_measures(figures, corner):
    vdd = [p["vdd"] for p in figures["ind"][corner]["per_vc"].values()]
    assert all(not off(v, COND["vdd"], "supply") for v in vdd), vdd
    assert not off(reported(figures, "supply", corner), min(vdd), "supply")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row_id", ["fp_low", "fp_high"])
def test_tuning_range_ends_at_every_vc(figures, corner, row_id):
    """fp at every VC (a shifted VC fails), and the row's value: the lowest over VC for the low
    end, the highest for the high end (either one reported for the other fails)."""
    hold(figures, corner, row_id, "fp", band=False)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row_id,key", [("gain_level", "gain_dc"), ("gain_flatness", "flat_dev"),
                                        ("phase_fp", "phase_err"), ("noise", "onoise")])
def test_band_rows_at_every_vc_in_the_band(figures, corner, row_id, key):
    """The rows judged over the VCs whose fp is in the band: the same VCs judged, each VC's
    figure, and the row's worst."""
    hold(figures, corner, row_id, key, band=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current_at_every_vc(figures, corner):
    hold(figures, corner, "idd", "idd", band=False)


@pytest.mark.parametrize("corner", CORNERS)
def test_thd_at_the_vc_where_fp_is_the_thd_frequency(figures, corner):
    ind = figures["ind"][corner]
    value = reported(figures, "thd", corner)
    assert not off(value, ind["thd"], "thd"), \
        f"thd @ {corner}: reported {value:.4g} %, independent {ind['thd']:.4g} % at VC {ind['vc_thd']:.4f} V " \
        f"({tol_text('thd')})"


@pytest.mark.parametrize("corner", CORNERS)
def test_area_of_the_schematic_is_its_footprint_rule(figures, corner):
    value, mine = reported(figures, "area", corner), footprint_estimate_mm2()
    assert not off(value, mine, "area"), f"area @ {corner}: reported {value:.6g} mm2, counted {mine:.6g} mm2"


def test_area_of_the_layout_is_its_bounding_box_read_by_klayout(figures):
    """The extracted view's area row takes the layout step's bounding box; KLayout reads the GDS."""
    got = figures["layout"]
    assert not off(got["reported_mm2"], got["klayout_mm2"], "area"), got


# ----------------------------------------------------------------------------------------------
# the comparison itself: a figure just past its tolerance fails, one just inside passes, and one
# VC alone past it fails the row (no simulation)

@pytest.mark.parametrize("key", sorted(TOL))
def test_a_figure_just_past_its_tolerance_fails(key):
    rel, absolute = TOL[key]
    ref = 3.0
    band = absolute + rel * ref
    assert not off(ref + 0.99 * band, ref, key) and not off(ref - 0.99 * band, ref, key)
    assert off(ref + 1.01 * band, ref, key) and off(ref - 1.01 * band, ref, key)
    assert off(2 * ref, ref, key) and off(0.5 * ref, ref, key) and off(-ref, ref, key)
    assert off(float("nan"), ref, key)


def test_one_vc_alone_past_its_tolerance_fails_the_row():
    ref = {0.5: None, 0.55: 2.0, 0.6: 4.0, 0.65: 8.0}
    assert disagreements("fp", dict(ref), ref) == []
    one = {**ref, 0.6: 4.0 * 1.011}
    assert len(disagreements("fp", one, ref)) == 1
    assert len(disagreements("fp", {**ref, 0.5: 1.0}, ref)) == 1     # judged where it must not be
    assert len(disagreements("fp", {**ref, 0.55: None}, ref)) == 1   # left out where it must be


def test_the_spec_reads_the_tuning_range_ends_as_their_names_say():
    assert ROWS["fp_low"]["over_vc"] == "min" and "lowest fp" in ROWS["fp_low"]["name"]
    assert ROWS["fp_high"]["over_vc"] == "max" and "highest fp" in ROWS["fp_high"]["name"]


def test_the_row_reading_takes_each_end_and_the_worst():
    assert worst("fp_low", [0.3, 24.0]) == 0.3 and worst("fp_high", [0.3, 24.0]) == 24.0
    assert worst("noise", [14.4, 11.8]) == 14.4 and worst("gain_level", [-9.2, -9.9, -9.5]) == -9.9
