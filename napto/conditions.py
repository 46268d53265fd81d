"""Simulation conditions: a process corner, a temperature and a supply.

Written as ``proc[@TEMPC][@VDDV]``, e.g. ``tt``, ``ss@-40C``, ``ff@85C@0.945V``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .errors import NaptoError
from .pdk import check_corner

NOMINAL_TEMP = 27.0


@dataclass(frozen=True)
class Condition:
    proc: str
    temp: float
    vdd: float
    nominal_vdd: float | None = None   # the spec's supply: a condition at another one says so

    @property
    def label(self) -> str:
        """The condition's key everywhere (run names, results, reports): process, temperature
        and, where it is not the nominal one, the supply."""
        s = self.proc
        if self.temp != NOMINAL_TEMP:
            s += f"@{self.temp:g}C"
        if self.nominal_vdd is not None and abs(self.vdd - self.nominal_vdd) > 1e-9:
            s += f"@{self.vdd:g}V"
        return s


def parse(text: str, vdd: float) -> Condition:
    parts = text.strip().split("@")
    proc = check_corner(parts[0])
    temp, v = NOMINAL_TEMP, vdd
    for p in parts[1:]:
        m = re.fullmatch(r"(-?\d+(?:\.\d+)?)([CV])", p)
        if not m:
            raise NaptoError(f"bad condition '{text}': use proc[@TEMPC][@VDDV], e.g. ss@-40C@0.855V")
        if m.group(2) == "C":
            temp = float(m.group(1))
            if not -55 <= temp <= 150:
                raise NaptoError(f"temperature {temp} C outside -55..150 C")
        else:
            v = float(m.group(1))
            if not 0.5 <= v <= 1.98:
                raise NaptoError(f"supply {v} V outside 0.5..1.98 V")
    return Condition(proc, temp, v, vdd)


def parse_list(text: str, vdd: float) -> list:
    items = [t for t in text.split(",") if t.strip()]
    if not items:
        raise NaptoError("no corners given")
    return [parse(t, vdd) for t in items]
