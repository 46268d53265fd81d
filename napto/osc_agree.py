"""The oscillator part of `napto agree`: its frequency from the Python model and from the
Verilog-A view (two apf_va sections, two osc_amp_va amplifiers, wired as osc.sch) against
the transistor-level oscillator, per corner and VC.

The amplifier's view is fitted from the cell itself: its AC bench (gain, coupling corner,
poles, input capacitance) and a large-signal bench (limiting level); the sections' view from
the apf fit at the same corner."""
from __future__ import annotations

import re

from .errors import SimulationError
from .ngspice import compose, run_many
from .files import run_folder
from .veriloga import compile_va, wrapper

# the agreement needs only the frequency: a shorter record than the spec's benches (20 us), as
# the extracted sections make each step costly. Start-up is under 6 us at every corner measured,
# schematic or extracted sections (ss, VC 0.9, extracted: 6.0 us; docs/osc-analysis.md s.10)
STARTUP_ALLOWANCE = 10e-6   # s
CYCLES = 10


def _osc_subckt() -> str:
    from .blocks import osc
    text = osc.NETLIST.read_text()
    m = re.search(r"^\.subckt\s+osc\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SimulationError(f"no subcircuit 'osc' in {osc.NETLIST}")
    return m.group(0)


def va_netlist(lab: str, vc: float, apf_params: dict, amp_params: dict):
    """(netlist path, OSDI files) of the oscillator's Verilog-A view at one condition and VC."""
    from .blocks import apf, osc
    osdi = [compile_va(apf.BLOCK / "veriloga" / "apf.va"), compile_va(osc.BLOCK / "veriloga" / "osc_amp.va")]
    folder = run_folder(f"osc_va_{lab}_vc{vc:g}")
    tag = f"{lab}_vc{vc:g}"
    a = wrapper("apf", [["VDD", "VSS", "IN", "VC", "OUT"], ["VDD", "VSS", "IN", "OUT", "VC"]],
                "apf_va", apf_params, folder / f"osc_apf_va_{tag}.spice")
    amp = {k: v for k, v in amp_params.items() if k != "fit_error"}
    # the cell's VC pin feeds its input replicas; the view is fitted at this VC, so it leaves VC open;
    # it has no amplitude detector, so AGC (the cells' shared detector node) is left open too
    b = wrapper("osc_amp", [["VDD", "VSS", "INP", "INN", "OUT", "REF", "VC", "AGC"],
                            ["VDD", "VSS", "INP", "INN", "OUT", "REF"]],
                "osc_amp_va", amp, folder / f"osc_amp_va_{tag}.spice")
    path = folder / f"osc_va_{tag}.spice"
    path.write_text(f"* Verilog-A view of osc at {tag} (napto): osc.sch's wiring, behavioural cells\n"
                    f'.include "{a}"\n.include "{b}"\n{_osc_subckt()}\n')
    return path, osdi


def va_tran_deck(cond, spec, vc, netlist, osdi, tstop, tstep) -> str:
    from .blocks import apf, osc
    return compose(netlist, osc.BENCH / "tran.spice", cond.proc, cond.temp, osc.bench_params(cond, spec, vc),
                   {"tstep": tstep, "tstop": tstop}, osc.BENCH / "tb_osc.spice", apf.PARAMS,
                   pre=[f"pre_osdi {p}" for p in osdi])


def compare(conds, short: bool, design, progress=None, vcs=None, model_scale=None,
            amp_scale=None) -> dict:
    """{corner: [row per VC]} with the transistor, model and Verilog-A frequencies.  *design*
    is the section's (schematic or extracted); the transistor oscillator uses its apf cells.
    model_scale / amp_scale: deliberately wrong section parameters for the model, wrong
    amplifier parameters for the Verilog-A view (the tests' must-fail cases)."""
    from .blocks import apf, osc, osc_model
    spec = osc.load_spec()
    aspec = apf.load_spec()
    c = spec["conditions"]
    vcs = vcs or c["vc_points_short" if short else "vc_points"]
    cycles = CYCLES
    netlist = osc.NETLIST
    if design.netlist != apf.NETLIST:
        netlist = osc.with_sections(design.netlist, run_folder("osc_with_extracted_apf") / "osc.spice")
    jobs = []
    for cond in conds:
        lab = cond.label
        jobs += [(f"oscagree_passives_{lab}", apf.passives_deck(cond, aspec, design)),
                 (f"oscagree_op_{lab}", apf.op_deck(cond, aspec, apf.fit_vcs(aspec, vcs), design)),
                 (f"oscagree_vcr_{lab}", apf.vcr_deck(cond, aspec, apf.fit_vcs(aspec, vcs), design))]
        for v in vcs:
            jobs += [(f"oscagree_loop_{lab}_{v:g}", osc.loop_deck(cond, spec, v, netlist)),
                     (f"oscagree_sat_{lab}_{v:g}", osc_model.sat_deck(cond, spec, v, netlist))]
    runs = iter(run_many(jobs, progress=progress))
    setups, out = [], {}
    for cond in conds:
        pas, op, vcr = next(runs), next(runs), next(runs)
        for r in (pas, op, vcr):
            if isinstance(r, Exception):
                raise r
        pts = apf.fit_points(op, apf.passives_from(pas), design, aspec)
        law = apf.vcr_law_with_dibl(pts, vcr, cond.temp)
        vap = apf.va_parameters(pts, law)
        for v in vcs:
            loop, sat = next(runs), next(runs)
            for r in (loop, sat):
                if isinstance(r, Exception):
                    raise r
            sec = apf.points_at(pts, [v])[0].section
            if model_scale:
                sec = sec.with_(**{k: getattr(sec, k) * f for k, f in model_scale.items()})
            amp = osc_model.fit_amp(loop, sat, osc_model.regulated(sec, loop)["file"])
            pred = osc_model.predict(sec, loop, sat, law, v, cond.temp, amp=dict(amp))
            for k, f in (amp_scale or {}).items():
                amp[k] *= f
            setups.append((cond, v, pred, amp, vap))
    # the transistor oscillator and its Verilog-A view, every VC of every corner at once
    tran = []
    for cond, v, pred, amp, vap in setups:
        tstop, tstep = osc.tran_times(spec, cycles, pred["f0"], allowance=STARTUP_ALLOWANCE)
        net, osdi = va_netlist(cond.label, v, vap, amp)
        tran += [(f"oscagree_tran_{cond.label}_{v:g}", osc.tran_deck(cond, spec, v, tstop, tstep, netlist)),
                 (f"oscagree_va_{cond.label}_{v:g}", va_tran_deck(cond, spec, v, net, osdi, tstop, tstep))]
    truns = iter(run_many(tran, progress=progress))
    for cond, v, pred, amp, vap in setups:
        tr, va = next(truns), next(truns)
        row = {"vc": v, "f_model": pred["f0"], "amp": amp}
        for key, r in (("f_tr", tr), ("f_va", va)):
            try:
                if isinstance(r, Exception):
                    raise r
                row[key] = osc.measure(r, spec, cycles)["f0"]
            except SimulationError as e:
                row[key] = None
                row.setdefault("errors", []).append(str(e))
        if row["f_tr"]:
            row["model_error"] = abs(row["f_model"] / row["f_tr"] - 1) * 100
            row["va_error"] = abs(row["f_va"] / row["f_tr"] - 1) * 100 if row["f_va"] else float("inf")
        else:
            row["model_error"] = row["va_error"] = float("inf")
        out.setdefault(cond.label, []).append(row)
    return out


def judge(limit: dict, rows_by_corner: dict) -> tuple[dict, bool]:
    from .agree import worst_error
    """{corner: (worst error, ok)} over the model's and the VA view's frequency errors."""
    verdict, ok_all = {}, True
    for lab, rows in rows_by_corner.items():
        worst = worst_error(e for r in rows for e in (r["model_error"], r["va_error"]))
        judged = limit["corners"] == "all" or lab in limit["corners"]
        ok = bool(worst <= limit["max"]) if judged else None
        verdict[lab] = (worst, ok)
        ok_all = ok_all and ok is not False
    return verdict, ok_all


def table(rows_by_corner: dict, verdict: dict, limit: dict, view: str = "sch") -> str:
    which = "osc.spice" if view == "sch" else "osc.spice with the extracted apf cells"
    L = [f"\noscillator (transistor: {which}; model: fitted sections, the amplifier's AC and "
         "large-signal benches; Verilog-A: apf_va + osc_amp_va):"]
    for lab, rows in rows_by_corner.items():
        L.append(f"\n{lab}:")
        L.append(f"  {'VC':>6} {'f osc':>9} {'f model':>9} {'err %':>7} {'f VA':>9} {'err %':>7}")
        for r in rows:
            ftr = f"{r['f_tr'] / 1e6:9.4g}" if r["f_tr"] else f"{'failed':>9}"
            fva = f"{r['f_va'] / 1e6:9.4g}" if r["f_va"] else f"{'failed':>9}"
            L.append(f"  {r['vc']:6.3f} {ftr} {r['f_model'] / 1e6:9.4g} {r['model_error']:7.2f} {fva} "
                     f"{r['va_error']:7.2f}")
            for e in r.get("errors", []):
                L.append(f"         {e}")
    cells = "  ".join(f"{lab} {w:.3g}{'' if ok is None else (' ok' if ok else ' FAIL')}"
                      for lab, (w, ok) in verdict.items())
    L.append(f"  {'osc_freq_error':16s} limit {limit['max']:g} {limit['unit']:4s} {cells}")
    return "\n".join(L)
