#!/usr/bin/env python3
"""usage: run_op.py NETLIST PARAMS OUTDIR [corners]  -- bench_op.spice at the five process corners x
(-40, 27, 85 C at 0.9 V; 27 C at 0.855/0.945 V; -40 C at 0.945 V; 85 C at 0.855 V), two decks at a time,
prints a markdown table."""
import subprocess, sys, os, re
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
HERE = Path(__file__).resolve().parent
net, prm, out = (Path(a).resolve() for a in sys.argv[1:4])
corners = sys.argv[4].split(",") if len(sys.argv) > 4 else ["tt", "ss", "ff", "sf", "fs"]
BLOCK_GF = None
out.mkdir(parents=True, exist_ok=True)
(out / ".spiceinit").write_text((HERE / ".spiceinit").read_text())
text = net.read_text()
has_f = "XMF " in text
has_w = "XMPW " in text
M = lambda d, k, q: f"@m.xdut.{d}.msky130_fd_pr__{k}[{q}]"
fol = f"{M('xmf','nfet_03v3_nvt','id')}*1e6" if has_f else "0"
snk = f"{M('xms','nfet_03v3_nvt','id')}*1e6" if has_f else "0"
if has_w:   # the PMOS output current into BP, the resistor's current, the junction current
    fol = f"abs({M('xmpw','pfet_01v8_lvt','id')})*1e6"
    jn = "+".join(f"{M(d,'nfet_01v8_lvt','ibs')}+{M(d,'nfet_01v8_lvt','ibd')}" for d in ("xm2", "xmr2", "xmn"))
    junc = f"({jn})*1e9"
    snk = f"abs({M('xmpw','pfet_01v8_lvt','id')})*1e6-({jn})*1e6"
elif has_f:
    junc = f"({M('xmf','nfet_03v3_nvt','id')}-{M('xms','nfet_03v3_nvt','id')})*1e9"
else:
    junc = f"(abs({M('xmpo','pfet_01v8_lvt','id')})-{M('xmn','nfet_01v8_lvt','id')})*1e9"
CONDS = [(-40, 0.9), (27, 0.9), (85, 0.9), (27, 0.855), (27, 0.945), (-40, 0.945), (85, 0.855)]
BLOCK = """option temp={t}
alter vdd dc={v}
alter vin dc={v}/2
op
let idd = -i(vdd)*1e6
let ib = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let kk = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let ifo = FOLLOWER
let isk = SINK
let ij = JUNCTION
let iref = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let irep = @m.xdut.xmr2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "OP {t} {v} $&idd $&ib $&v(xdut.bp) $&v(xdut.x) VGF $&ifo $&isk $&ij $&kk $&iref $&irep"
destroy all"""
def run(c):
    gf = "$&v(xdut.gf)" if has_f else ("$&v(xdut.ge)" if has_w else "0")
    deck = (HERE / "bench_op.spice").read_text().replace("CORNER", c).replace("NETLIST", str(net)) \
        .replace("PARAMS", str(prm)).replace("BLOCK", "\n".join(BLOCK.format(t=t, v=v) for t, v in CONDS)) \
        .replace("VGF", gf).replace("FOLLOWER", fol).replace("SINK", snk).replace("JUNCTION", junc)
    (out / f"op_{c}.spice").write_text(deck)
    r = subprocess.run(["taskset", "-c", "2,3", "ngspice", "-b", f"op_{c}.spice"], cwd=out,
                       capture_output=True, text=True)
    (out / f"op_{c}.log").write_text(r.stdout + r.stderr)
    return c, [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("OP ")]
with ThreadPoolExecutor(2) as ex:
    res = list(ex.map(run, corners))
print("| corner | T [C] | VDD [V] | Idd [uA] | Ibuf [uA] | V(BP) [V] | V(X) [V] | V(GF) [V] | Ifollower [uA] | Isink [uA] | Ij(BP) [nA] | k | Iref [uA] | Ibuf/Irep |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
allidd = []
for c, rows in res:
    for r in rows:
        t, v, idd, ib, bp, x, gf, fo, sk, ij, k, iref, irep = r
        f = lambda s, n=1: f"{float(s):.{n}f}"
        allidd.append(float(idd))
        print(f"| {c} | {t} | {v} | {f(idd)} | {f(ib)} | {f(bp,3)} | {f(x,3)} | {f(gf,3)} | {f(fo,2)} | {f(sk,2)} | {float(ij):.3g} | {f(k,3)} | {f(iref,2)} | {float(ib)/float(irep):.1f} |")
if allidd:
    print(f"\nIdd {min(allidd):.1f} .. {max(allidd):.1f} uA")
