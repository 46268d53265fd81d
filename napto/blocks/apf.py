"""The all-pass section: its benches, its fit, and its spec measurements."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import NaptoError, NoFigure, SimulationError
from ..measure import complex_response, crossing, dominant_pole, flatness, interp_log, thd
from ..model import Section
from ..netlist import chain, fval, read_subckt
from ..engine import control_body
from ..ngspice import Run, compose, header, num, run_many
from ..params import read as read_params
from ..pdk import REPO
from ..spec import PerVC

BLOCK = REPO / "blocks" / "apf"
NETLIST = BLOCK / "apf.spice"
BENCH = BLOCK / "bench"
SPEC = BLOCK / "spec.yaml"
PARAMS = BLOCK / "apf_params.spice"


def load_spec() -> dict:
    from ..spec import load
    return load(SPEC)


@dataclass
class Design:
    """What the model needs from the netlist: unit counts and passive cell sizes."""
    n1: int
    n2: int
    ru_l: float
    cu_w: float
    cu_l: float
    cu_mf: int
    devices: list
    params: dict
    params_file: Path
    netlist: Path = NETLIST
    probes: dict | None = None          # extracted view: device probes -> finger instances
    area_layout: float | None = None    # extracted view: area of the layout's bounding box
    c_wiring: float = 0.0               # extracted view: IN-Y wiring capacitance beside the MiM cell

    @property
    def m(self) -> float:
        return self.n1 / self.n2


def read_design(params_file=None, overrides: dict | None = None, netlist=NETLIST) -> Design:
    """Unit counts and cell sizes from the netlist, sizes from the parameter file
    (with *overrides*, e.g. a sizing candidate, on top)."""
    params_file = Path(params_file or PARAMS).resolve()
    prm = read_params(params_file)
    for k, v in (overrides or {}).items():
        if k not in prm:
            raise NaptoError(f"unknown size parameter {k} (known: {', '.join(prm)})")
        prm[k] = v
    _, devs = read_subckt(netlist, "apf")
    r1, r2 = chain(devs, "R1"), chain(devs, "R2")
    caps = [d for d in devs if "cap_mim" in d.model]
    main = [d for d in caps if d.name.upper() == "XC1"] or caps   # XC1 is C; other MiMs are additions
    if not r1 or not r2 or len(main) != 1:
        raise NaptoError(f"{netlist}: expected chains XR1_n, XR2_n and one MiM cap C (XC1)")
    lengths = {fval(d, "l", params=prm) for d in r1 + r2}
    if len(lengths) != 1:
        raise NaptoError(f"{netlist}: R1/R2 units must share one length (found {sorted(lengths)})")
    c = main[0]
    return Design(len(r1), len(r2), lengths.pop(), fval(c, "w", params=prm), fval(c, "l", params=prm),
                  int(fval(c, "mf", fval(c, "m", 1.0))), devs, prm, params_file, Path(netlist))


def area_estimate_mm2(design: Design, overhead: float) -> float:
    """Sum of device footprints (um^2) times a routing/spacing overhead, in mm^2."""
    a, p = 0.0, design.params
    for d in design.devices:
        if "fet" in d.model:
            a += fval(d, "w", params=p) * (fval(d, "l", params=p) + 2 * 0.29 + 0.5) * fval(d, "m", 1.0)
        elif "res_" in d.model and "_po" in d.model:
            m = re.search(r"_(\d)p(\d+)$", d.model)
            w = float(f"{m.group(1)}.{m.group(2)}") if m else 1.41
            a += (w + 1.27) * (fval(d, "l", params=p) + 2 * 2.2) * fval(d, "m", 1.0)
        elif "cap_mim" in d.model:
            a += (fval(d, "w", params=p) + 2) * (fval(d, "l", params=p) + 2) * fval(d, "mf", 1.0)
    return a * overhead * 1e-6


# ----------------------------------------------------------------------------------
# decks

def _deck(bench: str, cond, spec: dict, settings: dict, design: "Design", fixture="tb_apf.spice",
          extra: dict | None = None) -> str:
    c = spec["conditions"]
    params = {"vdd_v": cond.vdd, "vcm": cond.vdd / 2, "cl": c["load_cap"],
              "vamp": c["thd_amplitude"], "fin": c["thd_frequency"]}
    params.update(extra or {})
    edit = None
    if design.probes:
        from ..layout import retarget_probes
        edit = lambda text: retarget_probes(text, design.probes)  # noqa: E731
    return compose(design.netlist, BENCH / f"{bench}.spice", cond.proc, cond.temp, params, settings,
                   BENCH / fixture, design.params_file, bench_edit=edit, seed=c.get("mm_seed"))


def passives_deck(cond, spec, design: Design) -> str:
    return _deck("passives", cond, spec, {}, design, "tb_passives.spice",
                 {"ru_l": design.ru_l, "cu_w": design.cu_w, "cu_l": design.cu_l})


def op_settings(spec, vcs) -> dict:
    return {"vcs": list(vcs), "f_probes": list(spec["conditions"]["f_probes"])}


def ac_settings(spec, vcs) -> dict:
    a = spec["conditions"]["ac"]
    return {"vcs": list(vcs), "ppd": a["points_per_decade"], "fstart": a["fstart"], "fstop": a["fstop"]}


def noise_settings(spec, vcs) -> dict:
    fn = spec["conditions"]["noise_frequency"]
    return {"vcs": list(vcs), "f_noise": fn, "f_noise_hi": 10 * fn}


def op_deck(cond, spec, vcs, design: Design) -> str:
    return _deck("op", cond, spec, op_settings(spec, vcs), design)


def ac_deck(cond, spec, vcs, design: Design) -> str:
    return _deck("ac", cond, spec, ac_settings(spec, vcs), design)


VCR_DV = (1e-3, 30e-3)   # V: small and large Vds of the VCR bench (the oscillator's swing)


def vcr_deck(cond, spec, vcs, design: Design) -> str:
    return _deck("vcr", cond, spec, {"vcs": list(vcs), "vcr_dv": list(VCR_DV), "vcm_v": cond.vdd / 2},
                 design, "tb_vcr.spice")


def pz_deck(cond, spec, vcs, design: Design) -> str:
    return _deck("pz", cond, spec, {"vcs": list(vcs)}, design)


def pz_poles(run: Run) -> dict:
    """{VC: [poles, rad/s]} from the pole-zero bench's printout (each VC's block follows its
    RES line)."""
    out, vc = {}, None
    for line in run.log.splitlines():
        m = re.match(r"RES vc=(\S+) pz=done", line)
        if m:
            vc = float(m.group(1))
            out[vc] = []
            continue
        m = re.match(r"pole\(\d+\) = (\S+?),(\S+)$", line.strip())
        if m and vc is not None:
            out[vc].append(complex(float(m.group(1)), float(m.group(2))))
    if not out or not all(out.values()):
        raise SimulationError(f"{run.name}: the pole-zero bench reported no poles")
    return out


def noise_deck(cond, spec, vcs, design: Design) -> str:
    return _deck("noise", cond, spec, noise_settings(spec, vcs), design)


def thd_deck(cond, spec, vc, short: bool, design: Design) -> str:
    t = spec["conditions"]["thd"]
    fin = spec["conditions"]["thd_frequency"]
    n = t["cycles_short"] if short else t["cycles"]
    tstep = 1.0 / (fin * t["samples_per_cycle"])
    tstop = (t["settle_cycles"] + n) / fin
    return _deck("thd", cond, spec, {"vc_thd": vc, "tstep": tstep, "tstop": tstop}, design)


# ----------------------------------------------------------------------------------
# fit: operating point -> small-signal section parameters

@dataclass
class FitPoint:
    vc: float
    section: Section
    op: dict

    @property
    def fp(self) -> float:
        return self.section.fp()


def passives_from(run: Run) -> tuple[float, float]:
    rec = {k: v for r in run.records for k, v in r.items()}
    return num(rec, "runit", run.name), num(rec, "cunit", run.name), num(rec, "crunit", run.name)


def fit_points(op_run: Run, passives: tuple, design: Design, spec: dict) -> list:
    """Section parameters per VC.

    Rmos = 1/gds(VCR) at Vds = 0; RO = 1/(gm1 + gds1 + gds2) (M1's bulk is its
    source, so no gmb); k = gm2 RO.  Cin, Cyx, Cx and the buffer's delay tau from KCL
    at Y and X with the probed AC node voltages (unit input at IN), least squares over
    the probe frequencies and VCs (real and imaginary parts):
      (jw Cin + w^2 Rg Cin^2) vy + jw Cyx (vy - vx) = jw C (1 - vy) - (vy - vx)/Rmos
      jw (Cx + CR2/2) vx - jw Cyx (vy - vx) - jw tau (k/RO) vy
          = (vy - vx)/Rmos + (vout - vx)/R2 - (k vy + vx)/RO
    (the buffer as k/(1 + s tau) and Cin behind the gates' resistance Rg, each to first
    order; Cyx: M2's gate-drain and the Y-X wiring, the Miller coupling).
    CR1, CR2: the resistor chains' capacitance to the substrate (unit bench).  Cout and
    Cio (OUT's wiring) from KCL at OUT (_out_wiring).
    """
    runit, cunit, crunit = passives
    C, R2 = cunit * design.cu_mf + design.c_wiring, design.n2 * runit
    ops, probes = {}, {}
    for rec in op_run.records:
        if "f" in rec:
            probes.setdefault(rec.get("vc"), []).append(rec)
        else:
            ops[rec.get("vc")] = rec
    if not ops:
        raise SimulationError(f"{op_run.name}: the op bench reported nothing")
    # one least-squares problem over every VC: Cyx shared (M2's gate-drain and the
    # Y-X wiring do not move with VC; alone per VC it trades against Cin and tau),
    # Cin, Cx, tau and u = Rg Cin^2 per VC
    base, rows, rhs = [], [], []
    n = len(ops)
    for i, (key, rec) in enumerate(ops.items()):
        v = {k: num(rec, k, op_run.name) for k in rec}
        if v["gds3"] <= 0:
            raise SimulationError(f"{op_run.name}: VCR conductance {v['gds3']} at VC={v['vc']}")
        if len(probes.get(key, [])) < 2:
            raise SimulationError(f"{op_run.name}: fewer than two AC probes at VC={v['vc']}")
        Rmos = 1.0 / v["gds3"]
        RO = 1.0 / (v["gm1"] + v["gds1"] + v["gds2"])
        k = v["gm2"] * RO
        base.append((v, Rmos, RO, k))
        for pr in probes[key]:
            q = {nm: num(pr, nm, op_run.name) for nm in pr}
            w = 2 * math.pi * q["f"]
            vy, vx, vo = complex(q["yr"], q["yi"]), complex(q["xr"], q["xi"]), complex(q["or"], q["oi"])
            ry, rx = np.zeros(1 + 4 * n, complex), np.zeros(1 + 4 * n, complex)
            ry[0], ry[1 + 4 * i], ry[4 + 4 * i] = 1j * w * (vy - vx), 1j * w * vy, w * w * vy
            rx[0], rx[2 + 4 * i], rx[3 + 4 * i] = -1j * w * (vy - vx), 1j * w * vx, -1j * w * k / RO * vy
            rows += [ry, rx]
            rhs += [1j * w * C * (1 - vy) - (vy - vx) / Rmos,
                    (vy - vx) / Rmos + (vo - vx) / R2 - (k * vy + vx) / RO
                    - 1j * w * design.n2 * crunit / 2 * vx]
    x = _lstsq_real(np.array(rows), np.array(rhs))
    cout, cio = _out_wiring(probes, C, R2, design, crunit, spec["conditions"]["load_cap"], op_run.name)
    pts = []
    for i, (v, Rmos, RO, k) in enumerate(base):
        cin, cx, tau, u = x[1 + 4 * i: 5 + 4 * i]
        sec = Section(C=C, R2=R2, m=design.m, Rmos=Rmos, RO=RO, k=k, Cin=cin, Rg=max(u, 0.0) / cin**2,
                      Cyx=x[0], Cx=cx,
                      tau=max(tau, 0.0), CL=spec["conditions"]["load_cap"], Cout=cout, Cio=cio,
                      CR1=design.n1 * crunit, CR2=design.n2 * crunit, n1=design.n1, n2=design.n2)
        pts.append(FitPoint(v["vc"], sec, v))
    return sorted(pts, key=lambda p: p.vc)


def _out_wiring(probes: dict, C, R2, design, crunit, CL, name) -> tuple:
    """OUT's wiring capacitance to ground and to IN (the extracted view's; ~0 in the
    schematic), from KCL at OUT over every probe, the resistors as their unit ladders:
      jw Cout vo + jw Cio (vo - 1) = -(y12 vx + y22 vo)_R2 - (y12 + y22 vo)_R1 - jw CL vo"""
    from ..model.nodal import ladder_y
    rows, rhs = [], []
    for recs in probes.values():
        for pr in recs:
            q = {nm: num(pr, nm, name) for nm in pr}
            s = 2j * math.pi * q["f"]
            vx, vo = complex(q["xr"], q["xi"]), complex(q["or"], q["oi"])
            _, a12, a22 = ladder_y(R2, design.n2 * crunit, design.n2, s)
            _, b12, b22 = ladder_y(design.m * R2, design.n1 * crunit, design.n1, s)
            rows.append((s * vo, s * (vo - 1)))
            rhs.append(-(a12 * vx + a22 * vo) - (b12 + b22 * vo) - s * CL * vo)
    return tuple(_lstsq_real(np.array(rows), np.array(rhs)))


def _lstsq_real(a, b):
    """Real x minimising |a x - b| for complex a (rows x unknowns) and b (columns scaled
    to unit size first: the unknowns span pF to ps)."""
    A = np.vstack([a.real, a.imag])
    B = np.concatenate([b.real, b.imag])
    scale = np.abs(A).max(axis=0)
    return [float(x) for x in np.linalg.lstsq(A / scale, B, rcond=None)[0] / scale]


def fit_vcs(spec: dict, vcs) -> list:
    """The VCs to run the op bench at for a fit of *vcs*: with the short grid added, as the
    shared Cyx needs a spread of Rmos (pick the asked points with `points_at`)."""
    return sorted({round(float(v), 4) for v in vcs} | set(vc_grid(spec, True)))


def points_at(points: list, vcs) -> list:
    want = {round(float(v), 4) for v in vcs}
    return [p for p in points if round(p.vc, 4) in want]


def vc_grid(spec: dict, short: bool) -> list:
    g = spec["conditions"]["vc_sweep"]
    lo, hi, n = g["from"], g["to"], g["points_short" if short else "points"]
    return [round(x, 4) for x in np.linspace(lo, hi, n)]


# ----------------------------------------------------------------------------------
# characterisation of one condition -> measured values per spec key

def use_extracted(design: Design, work=None) -> Design:
    """Point *design* at the extracted layout netlist (unit counts stay the schematic's)."""
    from ..layout import extracted_view
    path, probes, area, c_in_y = extracted_view(work)
    design.netlist, design.probes, design.area_layout, design.c_wiring = path, probes, area, c_in_y
    return design


def characterise(conds: list, spec: dict, short: bool, progress=None, params_file=None,
                 netlist=None, view: str = "sch", layout_work=None) -> dict:
    """Run all benches at each condition; return {label: {key: value or error}}.
    view: "sch" (the schematic netlist) or "pex" (the extracted layout)."""
    design = read_design(params_file, netlist=netlist or NETLIST)
    if view == "pex":
        use_extracted(design, layout_work)
    elif view != "sch":
        raise NaptoError(f"unknown view '{view}' (sch or pex)")
    vcs = vc_grid(spec, short)
    jobs = []
    for c in conds:
        lab = c.label
        jobs += [(f"apf_passives_{lab}", passives_deck(c, spec, design)),
                 (f"apf_op_{lab}", op_deck(c, spec, vcs, design)),
                 (f"apf_ac_{lab}", ac_deck(c, spec, vcs, design)),
                 (f"apf_noise_{lab}", noise_deck(c, spec, vcs, design))]
    runs = run_many(jobs, progress=progress)
    results, fits, thd_jobs, folders, acs = {}, {}, [], {}, {}
    for i, c in enumerate(conds):
        lab = c.label
        res, pts, acp = condition_results(*runs[4 * i: 4 * i + 4], design, spec)
        ac = runs[4 * i + 2]
        folders[lab] = {"ac": ac.folder} if isinstance(ac, Run) else {}
        results[lab] = res
        if pts:
            fits[lab] = pts
        if acp:
            acs[lab] = acp
        try:
            if not acp:
                raise ac if isinstance(ac, Exception) else SimulationError("no AC response")
            vc = vc_for_f90(acp, spec["conditions"]["thd_frequency"])
            thd_jobs.append((lab, (f"apf_thd_{lab}", thd_deck(c, spec, vc, short, design))))
        except SimulationError as e:
            res["thd"] = e
    if thd_jobs:
        for (lab, _), r in zip(thd_jobs, run_many([j for _, j in thd_jobs], progress=progress)):
            results[lab]["thd"] = r if isinstance(r, Exception) else _from_thd(r, spec, short)
            if isinstance(r, Run):
                folders[lab]["thd"] = r.folder
            results[lab]["vdd"] = supplies([r], results[lab]["vdd"])
    results["_fits"] = fits         # the model's fitted sections per VC (datasheet, agree)
    results["_ac"] = acs            # the transistor's -90 degree frequency and pole per VC
    results["_folders"] = folders   # each condition's AC and THD run folders (curves for plots)
    return results


AC_MEASURES = ("fp_min", "fp_max", "gain_dc", "flat_dev", "phase_err", "onoise", "thd")
POLE_BAND = (0.05, 10.0)   # x the -90 degree frequency: the band the dominant pole is fitted over


@dataclass
class AcPoint:
    """The transistor's own response at one VC: its -90 degree frequency (None when the response
    is not an all-pass there: *why* says how), and its dominant pole (a fit of its own AC
    response, or the error)."""
    vc: float
    f: np.ndarray
    gdb: np.ndarray
    ph: np.ndarray
    f90: float | None
    pole: float | Exception | None = None
    why: str = ""

    def no_fp(self) -> NoFigure:
        return NoFigure(self.why)


RISE_DEG = 1.0        # how far an all-pass's phase may turn back up (numerical ripple)
START_DEG = 45.0      # the phase at the sweep's first point must lie within this of 0 degrees


def ac_points(ac: Run, vcs, spec: dict) -> list:
    """The AC curves per VC, each with its -90 degree frequency (all-pass reading) and dominant
    pole."""
    c = spec["conditions"]
    out = []
    for v in vcs:
        d = ac.data(f"ac_vc{v:g}")
        f, gdb, ph = d[:, 0], d[:, 1], d[:, 2]
        f90, why = allpass_fp(f, gdb, ph, c["flatness_band"], c["allpass_window_db"])
        pole = None
        if f90 is not None:
            try:
                pole = dominant_pole(f, complex_response(gdb, ph), POLE_BAND[0] * f90,
                                     min(POLE_BAND[1] * f90, f[-1]))
            except SimulationError as e:
                pole = SimulationError(f"{ac.name}, VC {v:g}: {e}")
        out.append(AcPoint(float(v), f, gdb, ph, f90, pole, why))
    return out


def allpass_fp(f, gdb, ph, mult: float, window_db: float):
    """(fp, "") where the response is an all-pass, else (None, why not).

    fp is the frequency where the phase falls through -90 degrees, read only on an all-pass
    response: the phase starts near 0 (within START_DEG at the sweep's first point) and falls
    steadily (never rising more than RISE_DEG above its lowest value so far) through -90 degrees
    and on up to *mult* times that frequency, and the gain up to there stays within *window_db*
    of its value at the first point. Otherwise that VC has no fp: a phase that turns back up
    (the zero has left the right half plane: a notch), a gain that falls away (a low-pass whose
    phase also crosses -90 degrees) or a crossing outside the sweep (never the sweep's end)."""
    f, gdb, ph = (np.asarray(x, dtype=float) for x in (f, gdb, ph))
    if abs(ph[0]) > START_DEG:
        return None, (f"not an all-pass: the phase is {ph[0]:.0f} deg at the sweep's start "
                      f"({f[0]:.3g} Hz): fp below the sweep, or no all-pass response")
    rises = np.nonzero(ph > np.minimum.accumulate(ph) + RISE_DEG)[0]
    end = int(rises[0]) if len(rises) else len(ph)      # the steady fall runs up to here
    x = crossing(f[:end], ph[:end], -90.0)
    if x is None:
        if end < len(ph):
            return None, (f"not an all-pass: the phase turns back up at {f[end] / 1e6:.4g} MHz "
                          f"({ph[end]:.0f} deg) before reaching -90 deg")
        return None, f"no -90 degree crossing in the sweep (phase {ph[-1]:.0f} deg at {f[-1]:.3g} Hz)"
    top = mult * x
    if top > f[-1]:
        return None, f"the sweep ends below {mult:g} fp ({top / 1e6:.4g} MHz)"
    if end < len(ph) and f[end] <= top:
        return None, (f"not an all-pass: the phase turns back up at {f[end] / 1e6:.4g} MHz, "
                      f"below {mult:g} fp ({top / 1e6:.4g} MHz)")
    dev = float(np.max(np.abs(gdb[f <= top] - gdb[0])))
    if dev > window_db:
        return None, (f"not an all-pass: the gain moves {dev:.3g} dB from its DC value below "
                      f"{mult:g} times the -90 degree frequency ({x / 1e6:.4g} MHz; window {window_db:g} dB)")
    return x, ""


def condition_results(pas, op, ac, nz, design: Design, spec: dict):
    """(measured values, the model's fitted points or None, the transistor's AC points or None)
    at one condition from its passives, op, ac and noise runs (each a Run, or the
    SimulationError it failed with; nz may be None).

    The rows are the transistor's own: the tuning range is its -90 degree frequency over VC,
    flatness runs up to 3 times that frequency, and the phase row reads the phase at its
    dominant pole (a rational fit of its own AC response). The model's fit is made beside
    them (datasheet, napto agree), and a fit that fails takes no row with it."""
    res = {"area": design.area_layout if design.area_layout is not None
           else area_estimate_mm2(design, spec["conditions"]["area_overhead"])}
    res["vdd"] = supplies([op, ac, nz])
    res["idd"] = op if isinstance(op, Exception) else _idd(op)
    pts = None
    if not isinstance(pas, Exception) and not isinstance(op, Exception):
        try:
            pts = fit_points(op, passives_from(pas), design, spec)
        except SimulationError:
            pts = None
    if isinstance(ac, Exception):
        res.update({k: ac for k in AC_MEASURES})
        return res, pts, None
    vcs = sorted({num(r, "vc", ac.name) for r in ac.records if "vc" in r})
    acp = ac_points(ac, vcs, spec)
    res.update(_from_ac(acp, spec))
    if nz is not None:
        res["onoise"] = nz if isinstance(nz, Exception) else _from_noise(nz, acp, spec)
    return res, pts, acp


def supplies(runs, before=()):
    """The supply across the block's supply pins, V(VDD) - V(VSS), as each bench deck that
    powers the block applied it (its `vsup` records: op, ac and noise at each VC's operating
    point, thd at its lowest and highest over the transient), after the values *before*. The
    supply row judges these, so a bench run at another supply fails it. A deck that failed or
    reported no supply voltage makes the row's error (no figure, never a pass); None is a bench
    not run. (The passives deck holds no block and no supply.)"""
    if isinstance(before, Exception):
        return before
    out = list(before)
    for r in runs:
        if isinstance(r, Exception):
            return SimulationError(f"no supply voltage: {r}")
        if r is None:
            continue
        got = [num(rec, "vsup", r.name) for rec in r.records if "vsup" in rec]
        if not got:
            return SimulationError(f"{r.name}: the bench reported no supply voltage")
        out += got
    return out


def _idd(op: Run) -> PerVC:
    vals = PerVC({num(r, "vc", op.name): num(r, "idd", op.name) * 1e6 for r in op.records if "idd" in r})
    if not vals:
        raise SimulationError(f"{op.name}: the op bench reported no supply current")
    return vals


def _in_band(a: AcPoint, spec) -> bool:
    lo, hi = spec["conditions"]["fp_band"]
    return a.f90 is not None and lo <= a.f90 <= hi


def _banded(acp, spec, figure) -> PerVC:
    """A figure at each VC of the sweep: figure(a) where fp is in the band, None (not judged) where
    it lies outside, NoFigure where the response is not an all-pass, the SimulationError where
    the figure could not be read."""
    out = PerVC()
    for a in acp:
        if a.f90 is None:
            out[a.vc] = a.no_fp()
        elif not _in_band(a, spec):
            out[a.vc] = None
        else:
            try:
                out[a.vc] = figure(a)
            except SimulationError as e:
                out[a.vc] = e
    return out


def _from_ac(acp, spec) -> dict:
    """The AC rows' figures per VC: fp (the -90 degree frequency, every VC), and over the VCs
    whose fp is in the band: DC gain, flatness up to 3 fp, |phase + 90| at the dominant pole."""
    mult = spec["conditions"]["flatness_band"]
    fp = PerVC({a.vc: (a.f90 / 1e6 if a.f90 is not None else a.no_fp()) for a in acp})

    def phase(a):
        if isinstance(a.pole, Exception):
            raise a.pole
        return abs(interp_log(a.f, a.ph, a.pole) + 90.0)
    return {"fp_min": fp, "fp_max": fp,
            "gain_dc": _banded(acp, spec, lambda a: flatness(a.f, a.gdb, mult * a.f90)[0]),
            "flat_dev": _banded(acp, spec, lambda a: flatness(a.f, a.gdb, mult * a.f90)[1]),
            "phase_err": _banded(acp, spec, phase)}


def vc_for_f90(acp: list, f_target: float) -> float:
    """VC at which the transistor's -90 degree frequency equals f_target (log interpolation
    between the two sweep points that bracket it, searching down from the top of the sweep)."""
    pts = [(a.vc, a.f90) for a in acp if a.f90 is not None]
    for (v0, f0), (v1, f1) in reversed(list(zip(pts, pts[1:]))):
        if f0 <= f_target <= f1 and f0 < f1:
            x = (math.log(f_target) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return v0 + x * (v1 - v0)
    fs = [f for _, f in pts]
    raise SimulationError(f"fp = {f_target / 1e6:g} MHz is not reached over VC {acp[0].vc:g}..{acp[-1].vc:g} V"
                          + (f" (fp {min(fs) / 1e6:.3g}..{max(fs) / 1e6:.3g} MHz)" if fs else ""))


def _from_noise(nz, acp, spec) -> PerVC:
    """Output noise (nV/rtHz) at every VC whose fp is in the band."""
    got = {round(float(r["vc"]), 4): num(r, "onoise", nz.name) * 1e9 for r in nz.records if "onoise" in r}

    def noise(a):
        if round(a.vc, 4) not in got:
            raise SimulationError(f"{nz.name}: no noise result at VC {a.vc:g}")
        return got[round(a.vc, 4)]
    return _banded(acp, spec, noise)


def _from_thd(run, spec, short) -> float:
    t = spec["conditions"]["thd"]
    n = t["cycles_short"] if short else t["cycles"]
    spc = t["samples_per_cycle"]
    d = run.data("tran_out")
    y = d[-(n * spc + 1):-1, 1]
    ratio, _ = thd(y, n, spc)
    return ratio * 100.0


# ----------------------------------------------------------------------------------
# the same benches through the persistent engine (sizing, benchmarks)

def engine_deck(cond, spec: dict, params_file=None, full_library: bool = False, netlist=None) -> str:
    """One deck holding the section's fixture and the unit passives, for `ngspice -p`."""
    c = spec["conditions"]
    lines = header(Path(netlist or NETLIST), "apf engine deck", cond.proc, cond.temp,
                   {"vdd_v": cond.vdd, "vcm": cond.vdd / 2, "cl": c["load_cap"],
                    "vamp": c["thd_amplitude"], "fin": c["thd_frequency"]},
                   Path(params_file or PARAMS), full_library)
    lines += [".param ru_l='apf_ru' cu_w='apf_cw' cu_l='apf_cw'",
              (BENCH / "tb_apf.spice").read_text(), (BENCH / "tb_passives.spice").read_text(), ".end"]
    return "\n".join(lines) + "\n"


def engine_commands(spec: dict, vcs, noise: bool = False) -> str:
    settings = {**op_settings(spec, vcs), **ac_settings(spec, vcs)}
    if noise:
        settings.update(noise_settings(spec, vcs))
    from ..ngspice import _fmt
    cmds = [f"set {k} = {_fmt(v)}" for k, v in settings.items()]
    benches = ["passives", "op", "ac"] + (["noise"] if noise else [])
    return "\n".join(cmds) + "\n" + "\n".join(control_body(BENCH / f"{b}.spice") for b in benches)


def split_engine_run(run: Run):
    """The passives, op, ac and noise views of one engine run."""
    def part(pred):
        return Run(run.name, run.folder, [r for r in run.records if pred(r)], run.log)
    pas = part(lambda r: "runit" in r or "cunit" in r)
    op = part(lambda r: "idd" in r or "yr" in r)
    ac = part(lambda r: "file" in r)
    nz = part(lambda r: "onoise" in r)
    return pas, op, ac, (nz if nz.records else None)


# ----------------------------------------------------------------------------------
# parameters of the Verilog-A view, from a fit

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def vcr_law(points: list, temp_c: float) -> dict:
    """is, vt, n of the VCR's EKV law, fitted to 1/Rmos (log error) over the points given.

    Drain current I = is [F(zx) - F(zy)], F(z) = ln(1 + e^z)^2,
    z = ((VC - vt)/n - (V(channel end) - vcm)) / (2 Ut); so at Vy = Vx = vcm
    g(VC) = (is/Ut) ln(1 + e^z) sigma(z), z = (VC - vt)/(2 n Ut).  One law for weak and
    strong inversion, and for large signals: in weak inversion the current grows as
    sinh(Vds/2Ut), which a linear g(VC) misses."""
    from scipy.optimize import least_squares
    ut = thermal_voltage(temp_c)
    vc = np.array([p.vc for p in points])
    g = np.array([1.0 / p.section.Rmos for p in points])

    def model(q, v):
        return vcr_small_signal({"is": math.exp(q[0]), "vt": q[1], "n": math.exp(q[2])}, v, ut)

    sol = least_squares(lambda q: np.log(model(q, vc)) - np.log(g), [math.log(g[-1] * ut / 10), 0.3, 0.3])
    return {"is": math.exp(sol.x[0]), "vt": float(sol.x[1]), "n": math.exp(sol.x[2]),
            "max_log_error": float(np.max(np.abs(sol.fun)))}


def vcr_small_signal(law: dict, vc, ut: float):
    """The law's conductance at Vds = 0 with the channel at rest: (is/Ut) ln(1 + e^z) sigma(z)."""
    z = np.clip((np.asarray(vc) - law["vt"]) / (2 * law["n"] * ut), -60, 60)
    return law["is"] / ut * np.log1p(np.exp(z)) / (1 + np.exp(-z))


DIBL_SMOOTH = 1e-4  # V: |Vyx| taken as sqrt(Vyx^2 + DIBL_SMOOTH^2), as in apf.va


def vcr_current(law: dict, vc: float, ut: float, vy, vx):
    """Drain current Y -> X of the EKV law with the threshold lowered by eta |Vyx|
    (law["eta"], 0 when absent; voltages around the channel's rest potential)."""
    mag = np.sqrt((vy - vx) ** 2 + DIBL_SMOOTH ** 2)
    vp = (vc - law["vt"] + law.get("eta", 0.0) * mag) / law["n"]

    def q(v):
        return np.log1p(np.exp(np.clip((vp - v) / (2 * ut), -60, 60)))

    return law["is"] * (q(vx) ** 2 - q(vy) ** 2)


def vcr_dibl(run: Run, law: dict, temp_c: float) -> float:
    """eta of the VCR (threshold fall per volt of |Vds|), fitted to the VCR bench's
    conductance at the large Vds against the small one, over the VCs given."""
    from scipy.optimize import least_squares
    ut = thermal_voltage(temp_c)
    small, big = VCR_DV
    by = {}
    for r in run.records:
        by.setdefault(num(r, "vc", run.name), {})[num(r, "dv", run.name)] = num(r, "ivcr", run.name)
    vcs = [v for v, d in by.items() if small in d and big in d]
    if not vcs:
        raise SimulationError(f"{run.name}: the VCR bench reported nothing")
    meas = np.array([(by[v][big] / big) / (by[v][small] / small) for v in vcs])

    def ratio(eta):
        lw = {**law, "eta": eta}
        return np.array([(vcr_current(lw, v, ut, big / 2, -big / 2) / big)
                         / (vcr_current(lw, v, ut, small / 2, -small / 2) / small) for v in vcs])

    sol = least_squares(lambda x: np.log(ratio(x[0])) - np.log(meas), [0.0])
    return float(sol.x[0])


def vcr_law_with_dibl(points: list, vcr_run: Run, temp_c: float) -> dict:
    """The VCR law fitted to the op bench's 1/Rmos, with eta from the VCR bench."""
    law = vcr_law(points, temp_c)
    return {**law, "eta": vcr_dibl(vcr_run, law, temp_c)}


def va_parameters(points: list, law: dict) -> dict:
    """The .model parameters of apf_va for one corner: medians of the fitted values."""
    s = [p.section for p in points]
    med = lambda f: float(np.median([f(x) for x in s]))  # noqa: E731
    return {"c": s[0].C, "r2": s[0].R2, "m": s[0].m, "ro": med(lambda x: x.RO), "k": med(lambda x: x.k),
            "cin": med(lambda x: x.Cin), "rg": max(med(lambda x: x.Rg), 1e-3), "cyx": med(lambda x: x.Cyx), "cx": med(lambda x: x.Cx), "tau": med(lambda x: x.tau),
            "cout": s[0].Cout, "cio": s[0].Cio,
            "cr1": s[0].CR1, "cr2": s[0].CR2,
            "is": law["is"], "vt": law["vt"], "n": law["n"], "eta": law.get("eta", 0.0)}
