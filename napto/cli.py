"""napto command line: check, fit (more commands arrive with their issues)."""
from __future__ import annotations

import argparse
import sys

from .errors import NaptoError


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2, no usage dump
        raise NaptoError(message)


def progress(i, n, name):
    print(f"\r  [{i}/{n}] {name:<40}", end="" if i < n else "\n", file=sys.stderr, flush=True)


def cmd_check(a):
    from .check import run_check
    return run_check(a.block, a.corners, a.short, a.full, a.params, a.view, a.netlist)


def cmd_fit(a):
    from .fit import run_fit
    return run_fit(a.corner, a.vc)


def cmd_datasheet(a):
    from .datasheet import run_datasheet
    return run_datasheet(a.block, a.corners)


def cmd_size(a):
    from .size import run_size
    return run_size(a.trials, a.seed, a.jobs, a.moo, a.spec, space_path=a.space)


def cmd_agree(a):
    from .agree import run_agree
    return run_agree(a.corners, a.view, a.short)


def cmd_osc(a):
    from .oscillator import run_osc
    return run_osc(a.vc, a.cycles, a.corner)


def cmd_mc(a):
    from .montecarlo import defaults, print_table, run_mc
    d = defaults()
    pick = lambda v, k: d[k] if v is None else v  # noqa: E731
    return 0 if print_table(run_mc(pick(a.runs, "runs"), pick(a.seed, "seed"), pick(a.corner, "corner"),
                                   a.jobs, params_file=a.params, netlist=a.netlist)) else 1


def cmd_layout(a):
    from .layout import run_layout
    return run_layout(a.step)


def cmd_unmet(a):
    from .unmet import run_unmet
    from pathlib import Path
    if a.gate and a.add_met:
        from .errors import NaptoError
        raise NaptoError("--gate and --add-met are two uses: give one")
    return run_unmet(a.block, Path(a.results) if a.results else None, a.gate, a.add_met)


def cmd_faults(a):
    from .faults import results_path, run_faults
    from .pdk import REPO
    return run_faults(a.block, REPO / "docs" / "faults.md", results_path(a.block))


def build_parser():
    p = _Parser(prog="napto", description="SKY130 MOSFET-C all-pass: models, benches, checks")
    sub = p.add_subparsers(dest="cmd", parser_class=_Parser)
    c = sub.add_parser("check", help="run a block's benches and judge its spec")
    c.add_argument("--block", default="apf")
    c.add_argument("--corners", default=None, help="e.g. tt,ss,ff or ss@-40C@0.855V (default: spec's CI set)")
    c.add_argument("--short", action="store_true", help="short benches (CI)")
    c.add_argument("--full", action="store_true", help="the spec's full corner set")
    c.add_argument("--params", default=None, help="size parameter file (default: the block's)")
    c.add_argument("--netlist", default=None, help="an attempt's netlist in place of the block's (apf)")
    c.add_argument("--view", default="sch", help="sch (schematic netlist) or pex (extracted layout)")
    c.set_defaults(func=cmd_check)
    f = sub.add_parser("fit", help="extract Rmos(VC), RO, k and parasitics from ngspice")
    f.add_argument("--corner", default="tt")
    f.add_argument("--vc", default="0.45:0.9:10", help="START:STOP:POINTS in volts")
    f.set_defaults(func=cmd_fit)
    z = sub.add_parser("size", help="size the section (Optuna; pymoo NSGA-II with --moo)")
    z.add_argument("--trials", type=int, default=60)
    z.add_argument("--seed", type=int, default=0)
    z.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    z.add_argument("--moo", action="store_true", help="multi-objective (flatness, current, area)")
    z.add_argument("--spec", default=None, help="spec file (default: the block's spec.yaml)")
    z.add_argument("--space", default=None, help="design space (default: blocks/apf/size.yaml)")
    z.set_defaults(func=cmd_size)
    g = sub.add_parser("agree", help="model and Verilog-A view against the transistor view")
    g.add_argument("--corners", default="tt,ss,ff")
    g.add_argument("--view", default="sch", help="sch or pex")
    g.add_argument("--short", action="store_true", help="short VC grid (CI)")
    g.set_defaults(func=cmd_agree)
    o = sub.add_parser("osc", help="run the transistor-level quadrature oscillator at one VC")
    o.add_argument("--vc", type=float, default=0.7)
    o.add_argument("--cycles", type=int, default=40)
    o.add_argument("--corner", default="tt")
    o.set_defaults(func=cmd_osc)
    m = sub.add_parser("mc", help="local-mismatch Monte Carlo of the apf section")
    m.add_argument("--runs", type=int, default=None, help="default: the spec's (conditions.mc)")
    m.add_argument("--seed", type=int, default=None, help="default: the spec's")
    m.add_argument("--corner", default=None, help="default: the spec's (a _mm corner)")
    m.add_argument("--jobs", type=int, default=None)
    m.add_argument("--params", default=None, help="a design attempt's size parameter file")
    m.add_argument("--netlist", default=None, help="a design attempt's netlist in place of the block's")
    m.set_defaults(func=cmd_mc)
    ly = sub.add_parser("layout", help="apf layout: gds, drc, lvs, lef or pex (products in build/layout/apf)")
    ly.add_argument("step", choices=["gds", "drc", "lvs", "lef", "pex"])
    ly.set_defaults(func=cmd_layout)
    fa = sub.add_parser("faults", help="build the planted faults and show each is caught")
    fa.add_argument("--block", default="apf")
    fa.set_defaults(func=cmd_faults)
    u = sub.add_parser("unmet", help="the one list of figures not met and items not built")
    u.add_argument("--block", default=None, help="e.g. apf or apf,osc (default: every block)")
    u.add_argument("--results", default=None, help="the results folder the checks wrote into (default: $NAPTO_RESULTS, else build/)")
    u.add_argument("--gate", action="store_true",
                   help="only what was met at the last landing (blocks/<block>/met.yaml) and is missed or "
                        "not run now: exit 1 when there is any, 0 when none")
    u.add_argument("--add-met", action="store_true",
                   help="add every cell met now to blocks/<block>/met.yaml (never removes one)")
    u.set_defaults(func=cmd_unmet)
    d = sub.add_parser("datasheet", help="characterise a block and write docs/datasheet/<block>.md")
    d.add_argument("--block", default="apf")
    d.add_argument("--corners", default=None)
    d.set_defaults(func=cmd_datasheet)
    return p


def main(argv=None):
    try:
        a = build_parser().parse_args(argv)
        if not getattr(a, "func", None):
            raise NaptoError("give a command: check, fit, size, agree, osc, mc, layout, faults, unmet or datasheet (napto --help)")
        return a.func(a)
    except NaptoError as e:
        print(f"napto: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("napto: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
