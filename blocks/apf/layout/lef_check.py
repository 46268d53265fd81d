# Check a LEF abstract against the GDS it stands for (KLayout, batch):
#
#   klayout -b -rd gds=IN.gds -rd lef=IN.lef -rd ports=VDD,VSS,IN,VC,OUT \
#       -rd map=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map -rd out=OUT.json -r lef_check.py
#
# Reads the LEF as text and the GDS with KLayout, and writes OUT.json whole: what each side holds
# (the macro's size and pins; the layout's bounding box, labelled ports and routing layers) and
# the list of findings, each a place where the LEF does not stand for the layout. No finding: they
# agree. The LEF agrees when
#   - it holds one macro, named as the layout's top cell, whose box (SIZE, placed by ORIGIN) is
#     the layout's bounding box to half a database unit;
#   - its pins are the ports given, no more and no fewer, and the layout labels each of them as a
#     port (a label on a pin shape);
#   - each pin lies on the layer of its port's label, and every rectangle of it lies on that
#     port's net: inside the shape of that layer the label sits on (drawn and pin shapes merged);
#     no obstruction of that layer overlaps it (a router must reach it);
#   - every routing layer the layout draws on has obstructions, and every shape drawn on it lies
#     under the LEF's obstructions or pins of that layer;
#   - none of its geometry lies outside the macro's box.
# Layers: the kit's LEF/DEF layer map (its `map` file): a routing layer is one with a NET purpose
# (its drawing layer), its PIN purpose is the pin layer and its LABEL name the label layer.
import json
import os
import re

import klayout.db as db

TOL_UM = 0.0005      # half the database unit (1 nm): LEF and GDS numbers are on the same grid


def read_map(path):
    """{routing layer: {"draw": (l, d), "pin": (l, d), "label": (l, d)}} from the kit's map."""
    layers = {}
    for line in open(path).read().splitlines():
        t = line.split()
        if len(t) != 4 or line.lstrip().startswith("#"):
            continue
        name, purposes, ld = t[0], t[1].split(","), (int(t[2]), int(t[3]))
        if name == "NAME":
            for p in purposes:
                lay, _, what = p.partition("/")
                if what == "LABEL":
                    layers.setdefault(lay, {})["label"] = ld
            continue
        entry = layers.setdefault(name, {})
        if "NET" in purposes:
            entry["draw"] = ld
        elif "PIN" in purposes:
            entry.setdefault("pin", ld)
    return {k: v for k, v in layers.items() if {"draw", "pin", "label"} <= set(v)}


def read_lef(text):
    """The macros of a LEF: [{name, size, origin, pins: {name: {direction, use, rects}}, obs}],
    rectangles as (layer, x1, y1, x2, y2) in um; geometry other than RECT is listed under
    "other" (it is not checked and so is a finding)."""
    toks = re.findall(r";|[^\s;]+", re.sub(r"#[^\n]*", "", text))
    macros, macro, pin, block, layer = [], None, None, None, None
    i = 0

    def statement(i):
        j = i
        while j < len(toks) and toks[j] != ";":
            j += 1
        return toks[i:j], j + 1

    while i < len(toks):
        t = toks[i]
        if t == "MACRO" and macro is None:
            macro = {"name": toks[i + 1], "size": None, "origin": (0.0, 0.0), "pins": {}, "obs": [],
                     "other": [], "order": []}
            macros.append(macro)
            i += 2
        elif t == "PIN" and macro is not None and pin is None and block is None:
            name = toks[i + 1]
            if name in macro["pins"]:
                macro["other"].append(f"pin {name} twice")
            pin = macro["pins"].setdefault(name, {"direction": None, "use": None, "rects": []})
            macro["order"].append(name)
            i += 2
        elif t in ("PORT", "OBS") and macro is not None and block is None:
            block, layer = t, None
            i += 1
        elif t == "END":
            if block is not None:
                block = None
                i += 1
            elif pin is not None:
                pin = None
                i += 2
            elif macro is not None:
                macro = None
                i += 2
            else:
                i += 2
        else:
            st, i = statement(i)
            if not st or macro is None:
                continue
            key = st[0]
            if key == "SIZE" and len(st) == 4 and st[2] == "BY":
                macro["size"] = (float(st[1]), float(st[3]))
            elif key == "ORIGIN" and len(st) == 3:
                macro["origin"] = (float(st[1]), float(st[2]))
            elif key in ("DIRECTION", "USE") and pin is not None and block is None:
                pin[key.lower()] = st[1]
            elif key == "LAYER" and block is not None:
                layer = st[1]
            elif key == "RECT" and block is not None:
                nums = [float(v) for v in st[1:] if v != "MASK"][-4:]
                x1, y1, x2, y2 = nums
                r = (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                (pin["rects"] if block == "PORT" and pin is not None else macro["obs"]).append(r)
            elif key in ("POLYGON", "PATH", "VIA") and block is not None:
                macro["other"].append(f"{key} on {layer} ({'pin ' + macro['order'][-1] if block == 'PORT' else 'OBS'})")
    return macros


def main():
    g = globals()
    gds, lef, out = g["gds"], g["lef"], g["out"]
    ports = [p for p in g["ports"].split(",") if p]
    layers = read_map(g["map"])
    findings = []
    res = {"gds": gds, "lef": lef, "findings": findings}

    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    top = tops[0]
    dbu = ly.dbu
    if len(tops) != 1:
        findings.append(f"the GDS has {len(tops)} top cells")
    bb = top.dbbox()
    res["top_cell"] = top.name
    res["bbox_um"] = [round(v, 4) for v in (bb.left, bb.bottom, bb.right, bb.top)]

    def idx(ld):
        return ly.find_layer(ld[0], ld[1])

    def region(ld):
        i = idx(ld)
        return db.Region() if i is None else db.Region(top.begin_shapes_rec(i))

    # the layout's ports: a label (on a label layer) whose position lies on a pin shape of its layer
    gports = {}
    shapes = {}       # routing layer -> drawn and pin shapes merged
    for name, ld in layers.items():
        shapes[name] = (region(ld["draw"]) + region(ld["pin"])).merged()
        pins = region(ld["pin"])
        li = idx(ld["label"])
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans.disp
                probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                if not probe.interacting(pins).is_empty():
                    if s.text.string in gports:
                        findings.append(f"the GDS labels port {s.text.string} twice")
                    gports[s.text.string] = {"layer": name, "at_dbu": [p.x, p.y],
                                             "at": [round(p.x * dbu, 4), round(p.y * dbu, 4)]}
            it.next()
    res["gds_ports"] = {k: {"layer": v["layer"], "at": v["at"]} for k, v in gports.items()}
    drawn = {name: region(ld["draw"]) for name, ld in layers.items()}
    used = [name for name in layers if not drawn[name].is_empty()]
    res["routing_layers"] = used
    for p in ports:
        if p not in gports:
            findings.append(f"the GDS has no port label {p} on a pin shape")
    for p in sorted(set(gports) - set(ports)):
        findings.append(f"the GDS labels {p} as a port, which is not one of the cell's ({','.join(ports)})")

    try:
        macros = read_lef(open(lef).read())
    except (ValueError, IndexError, TypeError) as e:
        findings.append(f"the LEF cannot be read ({e})")
        return dump(res, out)
    if len(macros) != 1:
        findings.append(f"the LEF holds {len(macros)} macros, not one")
        return dump(res, out)
    m = macros[0]
    findings += [f"the LEF has {o}, which is not checked" for o in m["other"]]
    res["macro"] = m["name"]
    res["pins"] = {k: {"layers": sorted({r[0] for r in v["rects"]}), "direction": v["direction"], "use": v["use"],
                       "rects": [list(r) for r in v["rects"]]} for k, v in m["pins"].items()}
    res["obs_layers"] = sorted({r[0] for r in m["obs"]})
    if m["name"] != top.name:
        findings.append(f"the macro is {m['name']}, the layout's top cell {top.name}")
    if m["size"] is None:
        findings.append("the LEF states no SIZE")
        box = None
    else:
        res["size_um"] = list(m["size"])
        w, h = m["size"]
        if abs(w - bb.width()) > TOL_UM or abs(h - bb.height()) > TOL_UM:
            findings.append(f"SIZE {w:.4f} BY {h:.4f} um, the layout's bounding box is "
                            f"{bb.width():.4f} x {bb.height():.4f} um")
        ox, oy = m["origin"]
        if abs(-ox - bb.left) > TOL_UM or abs(-oy - bb.bottom) > TOL_UM:
            findings.append(f"ORIGIN {ox:.4f} {oy:.4f} places the macro's box at ({-ox:.4f}, {-oy:.4f}), "
                            f"the layout's lower left corner is ({bb.left:.4f}, {bb.bottom:.4f})")
        box = db.Box(round(-ox / dbu), round(-oy / dbu), round((w - ox) / dbu), round((h - oy) / dbu))

    def rect_region(rects):
        return db.Region([db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
                          for _, x1, y1, x2, y2 in rects])

    for p in ports:
        if p not in m["pins"]:
            findings.append(f"pin {p} is missing from the LEF")
    for p in m["order"]:
        if p not in ports:
            findings.append(f"the LEF has pin {p}, which is not one of the cell's ({','.join(ports)})")
    for p in ports:
        pin, gp = m["pins"].get(p), gports.get(p)
        if pin is None or gp is None:
            continue
        if not pin["rects"]:
            findings.append(f"pin {p} has no geometry")
        for lay in sorted({r[0] for r in pin["rects"]}):
            if lay != gp["layer"]:
                findings.append(f"pin {p} is on {lay}; the layout's {p} port is on {gp['layer']}")
        own = [r for r in pin["rects"] if r[0] == gp["layer"]]
        if not own:
            continue
        x, y = gp["at_dbu"]
        net = shapes[gp["layer"]].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        for r in own:
            off = rect_region([r]) - net
            if not off.is_empty():
                findings.append(f"pin {p} rectangle ({r[1]:.3f}, {r[2]:.3f}; {r[3]:.3f}, {r[4]:.3f}) on "
                                f"{r[0]} is off the layout's {p} shape there "
                                f"({off.area() * dbu * dbu:.4g} um2 outside it)")

    obs = {}
    for r in m["obs"]:
        obs.setdefault(r[0], []).append(r)
    for p in ports:
        pin = m["pins"].get(p)
        for lay in sorted({r[0] for r in (pin or {}).get("rects", [])}):
            under = rect_region([r for r in pin["rects"] if r[0] == lay]) & rect_region(obs.get(lay, []))
            if not under.is_empty():
                findings.append(f"pin {p} lies under an obstruction of {lay} ({under.area() * dbu * dbu:.4g} um2)")
    pins_on = {}
    for v in m["pins"].values():
        for r in v["rects"]:
            pins_on.setdefault(r[0], []).append(r)
    for lay in used:
        if lay not in obs:
            findings.append(f"the LEF has no obstruction on {lay}, which the layout draws on")
        left = drawn[lay] - rect_region(obs.get(lay, []) + pins_on.get(lay, []))
        if not left.is_empty():
            findings.append(f"{left.area() * dbu * dbu:.4g} um2 drawn on {lay} lies under no LEF "
                            f"obstruction or pin of {lay}")
    if box is not None:
        every = [r for v in m["pins"].values() for r in v["rects"]] + m["obs"]
        outside = rect_region(every) - db.Region(box)
        if not outside.is_empty():
            findings.append(f"{outside.area() * dbu * dbu:.4g} um2 of the LEF's geometry lies outside its macro box")

    dump(res, out)


def dump(res, out):
    """The result, written whole (a temporary name beside it, renamed)."""
    tmp = out + ".part"
    with open(tmp, "w") as f:
        json.dump(res, f, indent=1)
    os.replace(tmp, out)


main()
