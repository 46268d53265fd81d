"""`napto datasheet`: characterise a block and write docs/datasheet/<block>.md with figures."""
from __future__ import annotations

import time

import numpy as np

from .check import characterise_block, write_report
from .errors import SimulationError
from .measure import thd
from .pdk import REPO
from .spec import table
from . import plots

DOCS = REPO / "docs" / "datasheet"

# The 90 nm paper's figures (PTM 90 nm, +-0.45 V): for comparison only, never a pass mark.
PAPER = {
    "supply": "+-0.45 V (0.9 V total)",
    "fp_low": "0.103 MHz", "fp_high": "18.3 MHz",
    "gain_level": "-9.54 dB (ideal 1/3; m = 2.185 -> -10.1 dB)",
    "gain_flatness": "compensated at one fp (Fig. 8a); not held over tuning",
    "phase_fp": "-90 deg (Fig. 8a)",
    "thd": "2.23 % at 90 mV, 5.5 MHz",
    "noise": "15.47 nV/rtHz at 1 MHz (Tab. 3)",
    "idd": "404 uA (364 uW / 0.9 V)",
    "area": "29.33 um2 (sum of W*L only)",
}


def run_datasheet(block: str, corners: str | None) -> int:
    t0 = time.time()
    mod, spec, conds, labels, results = characterise_block(block, corners, short=False)
    text, ok = table(spec, results, labels)
    print(text)
    write_report(block, spec, results, labels, False)
    img = DOCS / "img"
    figs = _figures(mod, spec, labels, results, img)
    from .agree import run_agree
    from .layout import workdir
    extracted = (workdir() / "pex.json").is_file()
    pex_results = pex_text = None
    if extracted:
        pex_results = characterise_block(block, corners, short=False, view="pex")[4]
        pex_text, pex_ok = table(spec, pex_results, labels)
        print(pex_text)
        write_report(block, spec, pex_results, labels, False, "pex")
    md = _markdown(block, spec, labels, results, text, ok, figs, pex_results, pex_text)
    md += _layout_section(img)
    if extracted:
        md += _budget_section()
    for view in ("sch", "pex") if extracted else ("sch",):
        try:
            agree_ok = run_agree(",".join(c.label for c in conds), view, short=False, quiet=True) == 0
            from .agree import outputs
            agree_text = outputs("apf", view)[1].read_text() + outputs("osc", view)[1].read_text()
        except Exception as e:  # reported in the datasheet, never a silent gap
            agree_ok, agree_text = False, f"agreement could not be run: {e}\n"
        name = "the schematic netlist" if view == "sch" else "the extracted layout"
        md += (f"\n## Agreement: model and Verilog-A view against {name}\n\n"
               f"From `napto agree --view {view}` (limits in `blocks/apf/agree.yaml`); verdict: **"
               + ("PASS" if agree_ok else "FAIL") + "**.\n\n```\n" + agree_text + "```\n")
    DOCS.mkdir(parents=True, exist_ok=True)
    out = DOCS / f"{block}.md"
    from .files import write_whole
    write_whole(out, md)
    print(f"wrote {out.relative_to(REPO)} ({'all rows pass' if ok else 'some rows FAIL'}) "
          f"in {time.time() - t0:.1f} s")
    return 0


def _figures(mod, spec, labels, results, img):
    figs = {}
    fits = results.get("_fits", {})
    series = {lab: ([p.vc for p in pts], [p.fp for p in pts]) for lab, pts in fits.items()}
    if series:
        figs["fp_vc"] = plots.fp_vc(series, spec["conditions"]["fp_band"], img / "apf_fp_vc.png")
    lab = labels[0]
    if lab in fits:
        curves = []
        for p in fits[lab][::3]:
            try:
                d = np.loadtxt(results["_folders"][lab]["ac"] / f"ac_vc{p.vc:g}", skiprows=1)
            except (OSError, KeyError):
                continue
            curves.append((f"VC={p.vc:g} V, fp={p.fp / 1e6:.3g} MHz", d[:, 0], d[:, 1], d[:, 2], p.fp))
        if curves:
            figs["bode"] = plots.bode(curves, f"apf @ {lab}: gain and phase over VC",
                                      img / "apf_bode.png")
    tfolder = results.get("_folders", {}).get(lab, {}).get("thd")
    tpath = tfolder / "tran_out" if tfolder else None
    if tpath is not None and tpath.is_file():
        t = spec["conditions"]["thd"]
        n, spc = t["cycles"], t["samples_per_cycle"]
        y = np.loadtxt(tpath, skiprows=1)[-(n * spc + 1):-1, 1]
        try:
            ratio, mag = thd(y, n, spc)
            figs["fft"] = plots.spectrum(mag, n, spec["conditions"]["thd_frequency"],
                                         f"apf @ {lab}: output spectrum, THD {ratio * 100:.2f} %",
                                         img / "apf_fft.png")
        except SimulationError:
            pass
    return figs


def _side_by_side(spec, labels, sch, pex) -> list:
    """Markdown rows: each spec row with the schematic and extracted figures per corner,
    the brief's figure and the 90 nm paper's (comparison only)."""
    from .spec import applies, judge, limit_text

    def cell(row, res, lab):
        if res is None:
            return "-"
        if not applies(row, lab):
            return "n/a"
        v = judge(row, res.get(lab, {}).get(row["measure"]))
        if v.error:
            return "failed"
        return f"{v.value:.4g}" + ("" if v.ok else " **FAIL**")
    head = ["row", "brief", "limit"] + [f"sch {lab}" for lab in labels] + \
        [f"pex {lab}" for lab in labels] + ["90 nm paper"]
    L = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in spec["rows"]:
        cells = [row["id"], row["brief"], f"{limit_text(row)} {row['unit']}"]
        cells += [cell(row, sch, lab) for lab in labels] + [cell(row, pex, lab) for lab in labels]
        cells.append(PAPER.get(row["id"], "-"))
        L.append("| " + " | ".join(cells) + " |")
    return L


def _budget_section() -> str:
    from .layout import parasitic_budget
    rows = parasitic_budget()
    L = ["", "## Where the extraction's loss comes from (tt, short VC grid)", "",
         "The extracted netlist re-simulated with one class of parasitic taken out at a time "
         "(`napto.layout.parasitic_budget`); worst value over the tuning band. Why each class costs "
         "what it does, and what was changed in the layout because of it: "
         "[docs/hand-analysis.md, after extraction](../hand-analysis.md#after-extraction-layout-no-limit-moved).",
         "",
         "| netlist | gain flatness [dB] | phase error at fp [deg] |", "|---|---|---|"]
    for name, v in rows:
        f = lambda x: "failed" if x is None else f"{x:.3g}"  # noqa: E731
        L.append(f"| {name} | {f(v['gain_flatness'])} | {f(v['phase_fp'])} |")
    return "\n".join(L + [""])


def _layout_section(img) -> str:
    import json
    from .layout import render, workdir
    w = workdir()
    L = ["", "## Layout", ""]
    info = w / "layout.json"
    if not info.is_file():
        return "\n".join(L + ["Not drawn in this run (`make gds`).", ""])
    data = json.loads(info.read_text())
    x1, y1, x2, y2 = data["bbox_um"]
    pic = render(w, img / "apf_layout.png", width=560)
    L += [f"Drawn by `blocks/apf/layout/apf.tcl` (Magic, the kit's device generators) from "
          f"`apf_params.spice` and the netlist's unit counts. Bounding box {x2 - x1:.2f} x {y2 - y1:.2f} um "
          f"= **{data['area_mm2']:.5f} mm2** (the area row after extraction). Isolated p-well of M1: "
          f"{data['pwell_area_um2']:.0f} um2 over deep n-well.", "",
          f"![apf layout](img/{pic.name})", ""]
    from . import layout
    gds_time = (w / "apf.gds").stat().st_mtime
    for name, run in (("drc.json", layout.drc), ("lvs.json", layout.lvs)):
        f = layout.verdict_folder(w) / name
        if not f.is_file() or f.stat().st_mtime < gds_time:   # the status shown is this layout's
            run(w)
        r = json.loads(f.read_text())
        if name == "drc.json":
            L.append(f"- DRC: Magic drc(full) {r['magic_total']} error(s), KLayout sky130A_mr.drc "
                     f"(FEOL, BEOL, off-grid) {r['klayout_total']} error(s): "
                     f"**{'clean' if r['clean'] else 'NOT clean'}**")
        else:
            L.append(f"- LVS (netgen, kit setup, against `apf.spice`): "
                     f"**{'match, no property errors' if r['clean'] else 'FAIL'}**")
    pexf = w / "pex.json"
    if pexf.is_file():
        r = json.loads(pexf.read_text())
        L.append(f"- Extraction (Magic, R and C): {r['parasitic_r']} resistors, {r['parasitic_c']} "
                 "capacitors; the MiM cell is one device (its plates are not extracted again as "
                 "coupling); the p-well / deep n-well junction is added from the layout's well area "
                 "and perimeter with the kit's pw2dn junction law.")
    return "\n".join(L + [""])


def _markdown(block, spec, labels, results, text, ok, figs, pex=None, pex_text=None):
    c = spec["conditions"]
    L = [f"# {block}: datasheet",
         "",
         "Generated by `make datasheet` (`napto datasheet --block apf`) from the schematic netlist "
         "`blocks/apf/apf.spice` and, where `make pex` has run, the extracted layout; do not edit by hand.",
         "",
         f"Conditions: VDD = {c['vdd']} V, input bias VDD/2, load {c['load_cap'] * 1e15:g} fF, "
         f"VC swept {c['vc_sweep']['from']}..{c['vc_sweep']['to']} V ({c['vc_sweep']['points']} points). "
         f"Tuning band {c['fp_band'][0] / 1e6:g}..{c['fp_band'][1] / 1e6:g} MHz.",
         "",
         "## Specification (schematic view)",
         "",
         "```",
         text,
         "```",
         "",
         f"Verdict: **{'PASS' if ok else 'FAIL'}**. Every limit is the brief's figure and never changes; "
         "a row the design misses stays failing here and in the unmet list (`make unmet`), with the "
         "design attempts recorded for it (`blocks/apf/attempts.yaml`); why the failing rows fail: "
         "[docs/hand-analysis.md](../hand-analysis.md).",
         "",
         "## Schematic and extracted layout side by side",
         "",
         "Per corner; the brief's figure and the 90 nm paper's (Metin et al., PTM 90 nm) are printed "
         "for comparison only, never as a pass mark. `-`: the extraction was not run in this build.",
         ""]
    L += _side_by_side(spec, labels, results, pex)
    if pex_text:
        L += ["", "## Specification (extracted layout)", "", "```", pex_text, "```"]
    L += ["", "## Fitted small-signal parameters", ""]
    fits = results.get("_fits", {})
    for lab, pts in fits.items():
        L += [f"### {lab}", "", "| VC [V] | Rmos [kohm] | RO [ohm] | k | Cin [pF] | Cx [pF] | fp model [MHz] |",
              "|---|---|---|---|---|---|---|"]
        for p in pts[::2]:
            s = p.section
            L.append(f"| {p.vc:g} | {s.Rmos / 1e3:.4g} | {s.RO:.4g} | {s.k:.4f} | {s.Cin * 1e12:.3f} | "
                     f"{s.Cx * 1e12:.3f} | {p.fp / 1e6:.4g} |")
        s = pts[0].section
        L += ["", f"C = {s.C * 1e12:.4g} pF, R2 = {s.R2 / 1e3:.4g} kohm, m = {s.m:g}, "
              f"CR1 = {s.CR1 * 1e15:.3g} fF, CR2 = {s.CR2 * 1e15:.3g} fF", ""]
    L += ["## Figures", ""]
    for key, title in (("bode", "Bode plots over VC"), ("fp_vc", "fp(VC) per corner (model, fitted)"),
                       ("fft", "Output spectrum for THD")):
        if key in figs:
            L += [f"### {title}", "", f"![{title}](img/{figs[key].name})", ""]
    return "\n".join(L)
