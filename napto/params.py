"""A block's size parameters: a SPICE file of `.param name=value` lines."""
from __future__ import annotations

import re
from pathlib import Path

from .errors import NaptoError


def read(path: Path) -> dict:
    if not Path(path).is_file():
        raise NaptoError(f"parameter file {path} not found")
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", line[6:]):
                try:
                    out[k.lower()] = float(v)
                except ValueError:
                    raise NaptoError(f"{path}: parameter {k} = {v} is not a number")
    if not out:
        raise NaptoError(f"{path}: no .param lines")
    return out


def write(path: Path, values: dict, header: str) -> Path:
    from .files import write_whole
    lines = [f"* {ln}" for ln in header.splitlines()]
    lines += [f".param {k}={v:.6g}" for k, v in values.items()]
    return write_whole(path, "\n".join(lines) + "\n")
