"""Read a block's SPICE subcircuit: its devices and their sizes.

Used to derive the model's passive values (unit counts of R1 and R2, the MiM
cell) and the area estimate from the one netlist that simulation uses.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import NaptoError


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def read_subckt(path: Path, name: str) -> tuple[list, list]:
    """(ports, devices) of subcircuit *name* in *path*."""
    if not path.is_file():
        raise NaptoError(f"netlist {path} not found")
    text = path.read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise NaptoError(f"no subcircuit '{name}' in {path}")
    ports = m.group(1).split()
    devices = []
    for line in m.group(2).splitlines():
        line = line.strip()
        if not line or line[0] in "*.":
            continue
        # a quoted lone parameter name is kept (resolved by fval); other expressions are not needed
        line = re.sub(r"'([^']*)'", lambda m: m.group(0) if re.fullmatch(r"\w+", m.group(1)) else "0",
                      line)
        toks = line.split()
        params = {}
        rest = []
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                rest.append(t)
        devices.append(Device(toks[0], rest[:-1], rest[-1], params))
    return ports, devices


def fval(dev: Device, key: str, default: float | None = None, params: dict | None = None) -> float:
    """A numeric instance value; a quoted parameter name ('apf_wb') is looked up in *params*."""
    raw = dev.params.get(key)
    if raw is not None:
        name = raw.strip("'{}").lower()
        if params and name in params:
            return float(params[name])
        try:
            return float(raw)
        except ValueError:
            pass
    if default is not None:
        return default
    raise NaptoError(f"device {dev.name} has no numeric {key} ({raw})")


def chain(devices: list, prefix: str) -> list:
    """Devices named X<prefix>_<n> (a series chain of resistor units)."""
    pat = re.compile(rf"^X{prefix}_\d+$", re.I)
    return [d for d in devices if pat.match(d.name)]
