"""Collect the OP/SENS lines of bench_op runs into one markdown table."""
import re, sys
rows = {}
for f in sys.argv[1:]:
    for line in open(f):
        if line.startswith(("OP ", "SENS ")):
            kind, corner, cond, *kv = line.split()
            t, v = cond.split("=")[1].split(":")
            key = (corner, t, v)
            d = rows.setdefault(key, {})
            for x in kv:
                k, val = x.split("=", 1)
                d[k] = float(val) if val else float("nan")
order = [(c, t, "0.9") for c in ("tt", "ss", "ff", "sf", "fs") for t in ("-40", "27", "85")]
order += [("tt", "27", "0.855"), ("tt", "27", "0.945")]
print("| corner | T [C] | VDD [V] | Ibuf [uA] | Idd [uA] | V(BP) [V] | V(X) [V] | gm2 [mS] | gm1 [mS] | k | RO [ohm] | Ij(BP) [nA] | dV(BP) Ij x2 [mV] | dIbuf Ij x2 [%] |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
for key in order:
    d = rows.get(key)
    if not d:
        continue
    print(f"| {key[0]} | {key[1]} | {key[2]} | {d['ibuf']:.1f} | {d['idd']:.1f} | {d['vbp']:.3f} | {d['vx']:.3f} | "
          f"{d['gm2']:.2f} | {d['gm1']:.2f} | {d['k']:.3f} | {d['ro']:.0f} | {d['ij_nA']:.3g} | {d['dvbp_mV']:.2f} | {d['dibuf_pct']:.2f} |")
ib = [rows[k]["ibuf"] for k in order if k in rows]
idd = [rows[k]["idd"] for k in order if k in rows]
print(f"\nbuffer current {min(ib):.1f} .. {max(ib):.1f} uA (ratio {max(ib)/min(ib):.2f}); supply current {min(idd):.1f} .. {max(idd):.1f} uA")
