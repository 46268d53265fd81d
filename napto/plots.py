"""PNG figures a designer looks at: Bode plots over VC, fp(VC), the THD spectrum."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path: Path, dpi=80):
    from .files import temp_beside
    tmp = temp_beside(path)
    fig.savefig(tmp, dpi=dpi, format=path.suffix[1:] or "png")
    tmp.replace(path)
    _plt().close(fig)
    return path


def bode(curves: list, title: str, path: Path):
    """curves: (label, f, gain_db, phase_deg, fp) per VC."""
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for lab, f, g, ph, fp in curves:
        l, = a1.semilogx(f, g, label=lab)
        a2.semilogx(f, ph, color=l.get_color())
        a2.plot([fp], [np.interp(np.log(fp), np.log(f), ph)], "o", color=l.get_color(), ms=3)
    a1.set_ylabel("gain [dB]"); a1.grid(True, which="both", alpha=.3); a1.legend(fontsize=6, ncol=2)
    a2.set_ylabel("phase [deg]"); a2.set_xlabel("f [Hz]"); a2.grid(True, which="both", alpha=.3)
    a2.axhline(-90, color="k", lw=.5)
    a1.set_xlim(1e4, 1e9)
    fig.suptitle(title + "  (dots: phase at the model's fp)", fontsize=9)
    fig.tight_layout()
    return _save(fig, path)


def fp_vc(series: dict, band, path: Path):
    """series: corner -> (vc list, fp list in Hz)."""
    plt = _plt()
    fig, a = plt.subplots(figsize=(5.5, 3.4))
    for lab, (vc, fp) in series.items():
        a.semilogy(vc, np.asarray(fp) / 1e6, "o-", ms=3, label=lab)
    a.axhspan(band[0] / 1e6, band[1] / 1e6, color="g", alpha=.1, label="tuning band")
    a.set_xlabel("VC [V]"); a.set_ylabel("fp [MHz]"); a.grid(True, which="both", alpha=.3)
    a.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, path)


def spectrum(spec_mag, n_cycles: int, fin: float, title: str, path: Path):
    plt = _plt()
    fig, a = plt.subplots(figsize=(5.5, 3.2))
    bins = np.arange(len(spec_mag))
    db = 20 * np.log10(np.maximum(spec_mag, 1e-30) / spec_mag[n_cycles])
    a.plot(bins / n_cycles * fin / 1e6, db, lw=.8)
    a.set_xlim(0, 10 * fin / 1e6); a.set_ylim(-120, 5)
    a.set_xlabel("f [MHz]"); a.set_ylabel("dBc"); a.grid(True, alpha=.3)
    a.set_title(title, fontsize=9)
    fig.tight_layout()
    return _save(fig, path)
