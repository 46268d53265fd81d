"""run_op.py NETLIST PARAMS [corner@T@V ...]: operating point of the well bias (VC 0.7 V) at each condition: Idd, buffer
current, V(BP), V(X), V(GF), follower / sink / pull-down current, the junction current the bias drives into the well
BP (Ij = Ifollower - Isink - Ipulldown), reference and replica currents. Decks are written to ./op_tmp."""
import subprocess, sys
from pathlib import Path
net, prm = (str(Path(a).resolve()) for a in sys.argv[1:3])
conds = sys.argv[3:] or ["tt@-40@0.9", "tt@27@0.9", "tt@85@0.9", "ss@-40@0.9", "ss@27@0.9", "ss@85@0.9", "ff@-40@0.9", "ff@27@0.9", "ff@85@0.9", "sf@27@0.9", "sf@85@0.9", "fs@27@0.9", "fs@85@0.9", "tt@27@0.855", "tt@27@0.945", "ss@85@0.855", "ff@-40@0.945"]
M = lambda d, k, q: f"@m.xdut.{d}.msky130_fd_pr__{k}[{q}]"
txt = Path(net).read_text()
PD = "0"
if "XMD " in txt: PD = M("xmd","nfet_01v8_lvt","id") + "*1e6"
if "XRPD_1 " in txt: PD = "v(xdut.bp)*0"
for c in conds:
    corner, t, v = c.split("@")
    deck = f"""* op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include {net}
.include {prm}
.temp {t}
VDD vdd 0 {v}
VSS vss 0 0
VC vc 0 0.7
VIN in 0 {float(v)/2}
XDUT vdd vss in vc out apf
CL out 0 50f
.control
op
let idd=-i(vdd)*1e6
let ib={M('xm1','nfet_01v8_lvt','id')}*1e6
let if={M('xmf','nfet_03v3_nvt','id')}*1e6
let is={M('xms','nfet_03v3_nvt','id')}*1e6
let iref=abs({M('xmpr','pfet_01v8_lvt','id')})*1e6
let irep={M('xmr2','nfet_01v8_lvt','id')}*1e6
let ipd={PD}
let ij=(if-is-ipd)*1e3
echo "OP {c} idd=$&idd ib=$&ib bp=$&v(xdut.bp) x=$&v(xdut.x) gf=$&v(xdut.gf) if=$&if is=$&is ipd=$&ipd iref=$&iref irep=$&irep ij_nA=$&ij"
.endc
.end
"""
    d = Path("op_tmp"); d.mkdir(exist_ok=True)
    (d / ".spiceinit").write_text((Path(__file__).resolve().parent / ".spiceinit").read_text())
    (d / "op.spice").write_text(deck)
    r = subprocess.run(["taskset", "-c", "2,3,4,5", "ngspice", "-b", "op.spice"], cwd=d, capture_output=True, text=True)
    print(*[l for l in r.stdout.splitlines() if l.startswith("OP")] or [r.stdout[-1500:]])
