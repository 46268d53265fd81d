"""The oscillator's behavioural model: the fitted sections and the two osc_amp copies (B, G)
from their AC bench give the small-signal loop (frequency where its phase is 360 deg, start-up
condition); the amplifier's limiting level (large-signal bench) and the VCR's EKV law then give
the amplitude and the VCR's conductance under that swing (its describing function), which moves
the frequency at low VC, where the VCR is in weak inversion."""
from __future__ import annotations

import math

import numpy as np

from ..errors import SimulationError
from ..model.nodal import node_voltages
from ..ngspice import Run, compose, num

SAT_AMPLITUDE = 0.1      # V at INP: far above the limiting level (gain ~10)
SAT_FREQUENCY = 2.0e6    # Hz: in band, below the output poles
SAT_CYCLES = 12
ITERATIONS = 8           # frequency <-> amplitude <-> VCR conductance


def sat_deck(cond, spec, vc, netlist=None) -> str:
    from . import apf, osc
    tstep = 1.0 / (SAT_FREQUENCY * 200)
    return compose(netlist or osc.NETLIST, osc.BENCH / "amp_sat.spice", cond.proc, cond.temp,
                   {**osc.bench_params(cond, spec, vc), "amp_v": SAT_AMPLITUDE, "amp_f": SAT_FREQUENCY},
                   {"tstep": tstep, "tstop": SAT_CYCLES / SAT_FREQUENCY}, osc.BENCH / "tb_amp.spice",
                   apf.PARAMS)


# ----------------------------------------------------------------------------------
# the amplifier

def amp_transfer(f, q: dict):
    """Small-signal transfer of the amplifier's behavioural structure (osc_amp.va)."""
    s = 2j * math.pi * np.asarray(f)
    hp = s * q["cc"] * q["rg"] / (1 + s * q["rg"] * (q["cc"] + q["cg"]))
    return hp * inner_hp(f, q) * q["a0"] * output_poles(f, q)


def output_poles(f, q: dict):
    """The amplifier's two real poles t1, t2 after its limiter (the stages and the follower)."""
    s = 2j * math.pi * np.asarray(f)
    return 1 / ((1 + s * q["t1"]) * (1 + s * q["t2"]))


def inner_hp(f, q: dict):
    """The second coupling (stage 2 to stage 3): a first-order high-pass of time constant t3."""
    st = 2j * math.pi * np.asarray(f) * q["t3"]
    return st / (1 + st)


REST = "loop_ac_0"   # the loop bench's file with the amplitude control idle
VA_MARGIN = 1.5      # loop gain the Verilog-A view keeps at its fitted control level (it must start)


def control_levels(loop: Run) -> list:
    """[(current in A, file)] of the loop bench's amplitude-control levels, rest first."""
    out = [(float(p.name[len("loop_ac_"):]), p.name) for p in loop.folder.glob("loop_ac_*")]  # ngspice writes 1E-07
    if REST not in {n for _, n in out}:
        raise SimulationError(f"{loop.name}: the loop bench wrote no amplitude-control levels ({REST} missing)")
    return sorted(out)


def fit_amp(loop: Run, sat: Run, fname: str = REST) -> dict:
    """osc_amp_va parameters from the cell's AC bench (as B) at the control level of *fname* and
    its large-signal bench. The oscillator's view is fitted at `regulated`'s file: the strongest
    control level that leaves the loop gain above VA_MARGIN. It has no amplitude control, so it
    then runs with the cell's gain and phase of a running oscillator and its limiter only just
    engaged, as the cell's is (a view fitted at rest would run hard-limited)."""
    from scipy.optimize import least_squares
    d = loop.data(fname)
    f, hb, cin = d[:, 0], d[:, 1] + 1j * d[:, 2], d[:, 5]
    cc = float(cin[0])                                  # lowest frequency: the coupling capacitor
    c_hf = float(np.median(cin[(f > 2e7) & (f < 6e7)]))  # above the corner: cc in series with cg
    if not 0 < c_hf < cc:
        raise SimulationError(f"{loop.name}: amplifier input capacitance {c_hf:g} F is not below cc {cc:g} F")
    cg = cc * c_hf / (cc - c_hf)
    sel = (f >= 3e4) & (f <= 6e7)                       # the band and 3x above it
    g_peak = float(np.max(np.abs(hb[sel])))
    f_lo = float(f[sel][np.argmax(np.abs(hb[sel]) > g_peak / math.sqrt(2))])
    # start: the input coupling at the measured -3 dB corner, the inner one well below it
    x0 = [math.log(1 / (2 * math.pi * f_lo * (cc + cg))), math.log(g_peak * (cc + cg) / cc),
          math.log(1e-9), math.log(0.5e-9), math.log(4 / (2 * math.pi * f_lo))]

    def q_of(x):
        return {"cc": cc, "cg": cg, "rg": math.exp(x[0]), "a0": math.exp(x[1]),
                "t1": math.exp(x[2]), "t2": math.exp(x[3]), "t3": math.exp(x[4])}

    def resid(x):
        r = np.log(amp_transfer(f[sel], q_of(x)) / hb[sel])   # log-magnitude and phase alike
        return np.concatenate([r.real, r.imag])

    sol = least_squares(resid, x0)
    q = q_of(sol.x)
    rec = {k: v for r in loop.records for k, v in r.items()}
    # limiting level: the output's fundamental with the input far above the limit, referred back
    # through the two poles (a tanh driven hard is a square wave: fundamental 4/pi of its level);
    # the inner coupling sits before the limiter, so it does not scale the limited output
    s = sat.data("amp_sat")
    t, vo = s[:, 0], s[:, 1]
    keep = t >= t[-1] - 4 / SAT_FREQUENCY
    fund = 2 * abs(np.mean((vo[keep] - vo[keep].mean()) * np.exp(-2j * math.pi * SAT_FREQUENCY * t[keep])))
    q["vlim"] = fund * math.pi / 4 / abs(output_poles(SAT_FREQUENCY, q))
    q["tpor"] = reset_release(t, s[:, 2] - s[:, 3], sat.name)
    q["vout"], q["vref"] = num(rec, "vout", loop.name), num(rec, "vref", loop.name)
    q["fit_error"] = float(np.max(np.abs(sol.fun)))
    return q


def reset_release(t, v, name: str) -> float:
    """Time at which the power-on reset lets go of the input gate: v (gate minus its bias, the
    input a sine) reaches half its final envelope (analytic-signal magnitude)."""
    from scipy.signal import hilbert
    env = np.abs(hilbert(v - np.mean(v[t >= t[-1] / 2])))
    final = float(np.median(env[(t >= t[-1] / 2) & (t <= t[-1] * 0.9)]))
    if not final > 0:
        raise SimulationError(f"{name}: the amplifier's input gate does not follow its input")
    above = np.nonzero(env[t <= t[-1] * 0.9] >= final / 2)[0]
    return float(t[above[0]])


def tanh_gain(a: float) -> float:
    """Describing-function gain of tanh at input amplitude a (1 for a -> 0)."""
    th = np.linspace(0, 2 * math.pi, 257)[:-1]
    return float(np.mean(np.tanh(a * np.sin(th)) * np.sin(th)) * 2 / a) if a > 1e-9 else 1.0


def drive_for_gain(n: float) -> float:
    """Input amplitude (in units of the limiter's linear range) where tanh's gain is n < 1."""
    lo, hi = 1e-6, 1e4
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if tanh_gain(mid) > n else (lo, mid)
    return math.sqrt(lo * hi)


# ----------------------------------------------------------------------------------
# the VCR under a swing

def vcr_conductance(law: dict, vc: float, ut: float, y, x) -> float:
    """Fundamental conductance of the VCR law for periodic node swings y, x (volts around the
    channel's rest potential, one period sampled uniformly): I1 / (Vy - Vx)1."""
    from .apf import vcr_current
    i = vcr_current(law, vc, ut, y, x)
    e = np.exp(-2j * math.pi * np.arange(len(y)) / len(y))
    return float((np.mean(i * e) / np.mean((y - x) * e)).real)


def section_swing(sec, amp: dict, a: float, f0: float, harmonics=(1, 3, 5, 7, 9)):
    """Y and X of a section over one period when its input is the amplifier's output: the
    limiter's tanh(a sin) through the amplifier's two poles, harmonic by harmonic."""
    n = 256
    th = 2 * math.pi * np.arange(n) / n
    u = amp["vlim"] * np.tanh(a * np.sin(th))
    uk = np.fft.rfft(u) / n * 2
    y = np.zeros(n)
    x = np.zeros(n)
    for k in harmonics:
        vin = uk[k] * output_poles(k * f0, amp)
        vy, vx = node_voltages(sec, [k * f0])[0][:2]
        y += np.real(vin * vy * np.exp(1j * k * th))
        x += np.real(vin * vx * np.exp(1j * k * th))
    return y, x


def vcr_small(law: dict, vc: float, ut: float) -> float:
    from .apf import vcr_small_signal
    return float(vcr_small_signal(law, vc, ut))


# ----------------------------------------------------------------------------------
# the loop

def loop_crossing(section, loop_run: Run, fname: str = REST) -> dict:
    """Oscillation frequency where the small-signal loop phase is 0 (mod 360 deg).

    Loop = T(S1, loaded by B) * H(B) * T(S2, loaded by G) * H(G), the amplifiers at the
    amplitude-control level of *fname* (at rest by default)."""
    d = loop_run.data(fname)
    f = d[:, 0]
    hb, hg = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]
    # each section is loaded by its amplifier's input admittance at each frequency: its
    # capacitance (the coupling capacitor at low frequency, the pair's gates above its corner)
    # and its conductance (the input's replica VCR in series with its capacitors)
    t1 = np.array([_loaded(section, fi, c, g) for fi, c, g in zip(f, d[:, 5], d[:, 7])])
    t2 = np.array([_loaded(section, fi, c, g) for fi, c, g in zip(f, d[:, 6], d[:, 8])])
    loop = t1 * hb * t2 * hg
    ph = np.angle(loop)  # wrapped to (-pi, pi]: the loop phase is 0 mod 360 where it crosses 0
    cross = np.nonzero((np.sign(ph[:-1]) != np.sign(ph[1:])) & (np.abs(ph[:-1]) < math.pi / 2))[0]
    if len(cross) == 0:
        raise SimulationError("the model's loop phase never reaches 360 deg: no oscillation predicted")
    cands = []
    amp_phase = np.unwrap(np.angle(hb))
    for i in cross:
        x = ph[i] / (ph[i] - ph[i + 1])
        f0 = 10 ** (math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i])))
        cands.append((float(np.interp(math.log10(f0), np.log10(f), np.abs(loop))), f0,
                      abs(float(np.interp(math.log10(f0), np.log10(f), amp_phase)))))
    # the intended mode is the one the sections set: there the amplifier's own phase is smallest.
    # (At a coupling-corner crossing it leads by tens of degrees, at a parasitic one above the band
    # it lags by about 90 deg. Nearest to fp is not enough: at ss, VC 0.9 with extracted sections
    # the main crossing, 13.3 MHz, and a parasitic one, 42 MHz, sit equally far from fp, 24.5 MHz.)
    # Another crossing with loop gain above one is a possible parasitic mode, reported beside it.
    gain, f0, _ = min(cands, key=lambda c: c[2])
    others = [(g, fo) for g, fo, _ in cands if fo != f0 and g > 1.0]
    return {"f0": f0, "loop_gain": gain, "starts": gain > 1.0,
            "parasitic": [{"f0": fo, "loop_gain": g} for g, fo in others]}


def regulated(section, loop_run: Run) -> dict:
    """The main mode where the amplitude control holds the loop gain at one: its frequency,
    interpolated (over log loop gain) between the two control levels around one, and the file of
    the strongest level whose loop gain is still above VA_MARGIN (what the Verilog-A view is fitted
    to), beside the crossing at rest. A loop whose gain the strongest level does not bring to one
    keeps that level's crossing."""
    rows = [(loop_crossing(section, loop_run, n), n) for _, n in control_levels(loop_run)]
    gains = [math.log(c["loop_gain"]) for c, _ in rows]
    above = [k for k in range(len(rows)) if gains[k] >= math.log(VA_MARGIN)]
    f0 = rows[-1][0]["f0"]
    for k in range(len(rows) - 1):
        if gains[k] >= 0 > gains[k + 1]:
            x = gains[k] / (gains[k] - gains[k + 1])
            f0 = rows[k][0]["f0"] * (rows[k + 1][0]["f0"] / rows[k][0]["f0"]) ** x
            break
    return {"f0": f0, "file": rows[above[-1] if above else 0][1], "rest": rows[0][0]}


def _loaded(section, f: float, c: float, g: float):
    """The section's transfer at f with a load of capacitance c and conductance g at OUT."""
    return section.with_(CL=float(c), RL=1.0 / g if g > 0 else math.inf).transfer([f])[0]


def predict(section, loop_run: Run, sat_run: Run, law: dict, vc: float, temp_c: float,
            amp: dict | None = None) -> dict:
    """Small-signal crossing and start-up condition (the cells at rest), then the settled
    oscillation: its frequency is the crossing where the amplitude control holds the loop gain at
    one (`regulated`); its swing is the limiter's compression of the loop gain at rest (tanh
    describing function), the level the control holds the limiter near; the VCR's conductance
    under that swing (EKV describing function) replaces its small-signal value; repeated until
    the frequency settles."""
    from . import apf
    small = loop_crossing(section, loop_run)
    out = {**small, "f0_small": small["f0"], "amplitude": None}
    if not small["starts"]:
        return out
    reg = regulated(section, loop_run)
    amp = amp or fit_amp(loop_run, sat_run, reg["file"])
    ut = apf.thermal_voltage(temp_c)
    g0 = vcr_small(law, vc, ut)
    # the swing: the amplifier's limiter compressing the loop gain at rest to one (the cell's
    # amplitude control acts before its limiter and holds about that level); the frequency: the
    # crossing with the control holding the loop gain at one
    sec, cur, f0 = section, small, reg["f0"]
    for _ in range(ITERATIONS):
        if cur["loop_gain"] <= 1.0:   # the swing's conductance took the loop below one: keep the last
            break
        a = drive_for_gain(1.0 / cur["loop_gain"])
        poles = abs(output_poles(f0, amp))
        amplitude = amp["vlim"] * a * tanh_gain(a) * poles     # amplifier output, fundamental
        y, x = section_swing(sec, amp, a, f0)
        ratio = vcr_conductance(law, vc, ut, y, x) / g0
        sec = section.with_(Rmos=section.Rmos / ratio)
        reg = regulated(sec, loop_run)
        cur, done, f0 = reg["rest"], abs(reg["f0"] / f0 - 1) < 1e-4, reg["f0"]
        if done:
            break
    out.update({"f0": f0, "amplitude": amplitude, "rmos_ratio": 1 / ratio})
    return out
