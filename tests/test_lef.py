"""The apf LEF view: written by Magic from the drawn layout, checked against the GDS by KLayout.

The layout is drawn once into a folder of the module's and its LEF written there (`napto layout
lef`'s own functions). The good LEF matches the GDS; each planted LEF below is written by the test
from the good one with one thing changed (a pin moved off its shape, renamed, on another layer,
missing or extra; the SIZE a little too big or too small; an obstruction left out or laid over a
pin), and each alone must fail the check, while a change just inside the check's tolerance
passes. A Magic or KLayout that does not run, or runs and writes nothing, fails the step, and
the products of an earlier run are gone by then (a report this run did not write is no evidence).
"""
import json
import os
import re

import pytest

from napto import cli, layout
from napto.errors import NaptoError
from napto.keys import design_key
from conftest import needs_ngspice


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    work = tmp_path_factory.mktemp("lef")
    layout.gds(work)
    res = layout.lef(work)
    return work, res


# ---------------------------------------------------------------------- editing a LEF

def pin_block(text, name):
    m = re.search(rf"^  PIN {name}\n.*?^  END {name}\n", text, re.M | re.S)
    assert m, name
    return m


def edit_pin(text, name, fn):
    m = pin_block(text, name)
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


def edit_rects(block, fn):
    """Each RECT x1 y1 x2 y2 of a block through fn((x1, y1, x2, y2))."""
    def sub(mo):
        x1, y1, x2, y2 = fn(tuple(float(v) for v in mo.groups()))
        return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
    return re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", sub, block)


def edit_size(text, dw=0.0, dh=0.0, fmt="{:.3f}"):
    def sub(mo):
        return f"SIZE {fmt.format(float(mo.group(1)) + dw)} BY {fmt.format(float(mo.group(2)) + dh)} ;"
    return re.sub(r"SIZE (\S+) BY (\S+) ;", sub, text)


def obs_without(text, lay):
    """The LEF with every obstruction on layer *lay* left out."""
    head, obs = text.split("\n  OBS\n")
    obs = re.sub(rf"      LAYER {lay} ;\n(        RECT [^\n]*\n)+", "", obs)
    return head + "\n  OBS\n" + obs


def obs_over_pin(text, name):
    """An obstruction of the pin's layer laid over the whole pin."""
    m = re.search(r"LAYER (\S+) ;\s+RECT ([^;]+);", pin_block(text, name).group(0))
    return text.replace("\n  OBS\n", f"\n  OBS\n      LAYER {m.group(1)} ;\n        RECT {m.group(2)};\n")


def extra_pin(text, name, lay, rect):
    block = (f"  PIN {name}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER {lay} ;\n"
             f"        RECT {rect} ;\n    END\n  END {name}\n")
    return text.replace("  OBS\n", block + "  OBS\n")


def moved(dx, dy):
    return lambda r: (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


PLANTED = {
    # a pin moved off its shape: 2 um up (onto the bus track of another net), or one grid step
    # (5 nm) up, which puts its top edge just past the edge of its track
    "moved": (lambda t: edit_pin(t, "VC", lambda b: edit_rects(b, moved(0, 2.0))), "pin VC rectangle"),
    "grown_one_grid": (lambda t: edit_pin(t, "VC", lambda b: edit_rects(
        b, lambda r: (r[0], r[1], r[2], r[3] + 0.005))), "off the layout's VC shape"),
    "renamed": (lambda t: t.replace("PIN VC\n", "PIN VCTRL\n").replace("END VC\n", "END VCTRL\n"),
                "pin VC is missing"),
    "other_layer": (lambda t: edit_pin(t, "IN", lambda b: b.replace("LAYER met3 ;", "LAYER met2 ;")),
                    "pin IN is on met2; the layout's IN port is on met3"),
    "missing": (lambda t: t.replace(pin_block(t, "OUT").group(0), ""), "pin OUT is missing"),
    # X is an internal net with a label (for the benches' probes), not a port of the cell
    "extra": (lambda t: extra_pin(t, "X", "met3", "10.865 -33.750 11.365 -33.250"),
              "the LEF has pin X, which is not one of the cell's"),
    "size_too_big": (lambda t: edit_size(t, dw=0.1), "SIZE 79.7900 BY 81.8300"),
    "size_too_small": (lambda t: edit_size(t, dh=-0.1), "SIZE 79.6900 BY 81.7300"),
    "size_one_nm_big": (lambda t: edit_size(t, dw=0.001), "SIZE 79.6910"),
    "origin_moved": (lambda t: t.replace("ORIGIN 10.315 ", "ORIGIN 10.215 "), "ORIGIN 10.2150"),
    "no_met2_obstruction": (lambda t: obs_without(t, "met2"), "no obstruction on met2"),
    "obstruction_over_pin": (lambda t: obs_over_pin(t, "VDD"), "pin VDD lies under an obstruction of met3"),
}

INSIDE = {
    # the good pin's edges lie on its track's edges (one grid step more is past, above); a pin
    # drawn 1 um further along its track, the obstruction there cut back to meet it, still lies
    # on its shape, clear of obstructions, with every drawn shape covered
    "pin_longer_on_its_track": lambda t: t.replace(
        "RECT -10.115 -32.850 -9.615 -32.350 ;", "RECT -10.115 -32.850 -8.615 -32.350 ;").replace(
        "RECT -9.615 -32.850 37.095 -32.350 ;", "RECT -8.615 -32.850 37.095 -32.350 ;"),
    # the size written with a fourth decimal still inside half a database unit (0.4 nm)
    "size_0p4_nm_big": lambda t: edit_size(t, dw=0.0004, fmt="{:.4f}"),
}


# ---------------------------------------------------------------------- the good LEF

@needs_ngspice
def test_good_lef_matches_the_gds(drawn):
    work, res = drawn
    assert res["clean"], res["findings"]
    info = layout.layout_info(work)
    x1, y1, x2, y2 = info["bbox_um"]
    assert res["size_um"] == pytest.approx([x2 - x1, y2 - y1], abs=5e-4)
    assert res["size_um"] == pytest.approx([79.69, 81.83], abs=0.01)
    assert list(res["pins"]) == layout.PORTS
    for name, pin in res["pins"].items():
        assert pin["layer"] == res["gds_ports"][name]["layer"] == "met3"
        px1, py1, px2, py2 = pin["rects"][0][1:]
        gx, gy = res["gds_ports"][name]["at"]
        assert px1 <= gx <= px2 and py1 <= gy <= py2        # the pin is at its label
    assert {n: (p["direction"], p["use"]) for n, p in res["pins"].items()} == {
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IN": ("INPUT", "SIGNAL"),
        "VC": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL")}
    assert set(res["routing_layers"]) >= {"li1", "met1", "met2", "met3", "met4"}
    assert set(res["routing_layers"]) <= set(res["obs_layers"])
    verdict = json.loads((work / "lef.json").read_text())
    assert verdict["clean"] is True and verdict["design"] == design_key("layout") and verdict["block"] == "apf"
    assert (work / "apf.lef").read_text().startswith("VERSION")


# ---------------------------------------------------------------------- planted LEFs

@needs_ngspice
@pytest.mark.parametrize("case", list(PLANTED))
def test_planted_lef_fails(drawn, tmp_path, case):
    work, _ = drawn
    plant, words = PLANTED[case]
    good = (work / "apf.lef").read_text()
    text = plant(good)
    assert text != good
    bad = tmp_path / "apf.lef"
    bad.write_text(text)
    res = layout.check_lef(bad, work / "apf.gds", tmp_path)
    assert res["clean"] is False
    assert any(words in f for f in res["findings"]), res["findings"]
    assert json.loads((tmp_path / "lef.json").read_text())["clean"] is False
    line = layout.print_lef(res)
    assert "\n" not in line and line.startswith("apf LEF does not match the GDS")


@needs_ngspice
@pytest.mark.parametrize("case", list(INSIDE))
def test_change_inside_the_tolerance_passes(drawn, tmp_path, case):
    work, _ = drawn
    good = (work / "apf.lef").read_text()
    text = INSIDE[case](good)
    assert text != good
    (tmp_path / "apf.lef").write_text(text)
    res = layout.check_lef(tmp_path / "apf.lef", work / "apf.gds", tmp_path)
    assert res["clean"], res["findings"]


@needs_ngspice
def test_step_exits_1_with_one_line_on_a_mismatch(drawn, tmp_path, monkeypatch, capsys):
    """`napto layout lef` with a Magic that writes a LEF missing a pin: exit 1, one line."""
    work, _ = drawn
    for f in ("apf.gds", "layout.json"):
        (tmp_path / f).write_bytes((work / f).read_bytes())
    planted = tmp_path / "planted.lef"
    planted.write_text(PLANTED["missing"][0]((work / "apf.lef").read_text()))
    fake(tmp_path, monkeypatch, "magic", f'cp "{planted}" "$APF_LEF"\necho APF_LEF_OK\n')
    assert layout.run_layout("lef", tmp_path) == 1
    out = capsys.readouterr().out
    assert out.count("\n") == 1 and "pin OUT is missing" in out
    assert json.loads((tmp_path / "lef.json").read_text())["clean"] is False


# ---------------------------------------------------------------------- tools that do not run

def fake(tmp_path, monkeypatch, exe, body):
    """A stand-in *exe* first on PATH."""
    bin_ = tmp_path / "bin"
    bin_.mkdir(exist_ok=True)
    f = bin_ / exe
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}:{os.environ['PATH']}")


def old_products(work, gds=b"not a GDS"):
    """A layout folder holding what an earlier run left: a LEF and a clean verdict."""
    work.mkdir(exist_ok=True)
    (work / "layout.json").write_text(json.dumps({"bbox_um": [0, 0, 1, 1]}))
    (work / "apf.gds").write_bytes(gds)
    (work / "apf.lef").write_text("VERSION 5.7 ;\n")
    (work / "lef.json").write_text(json.dumps({"clean": True, "design": design_key("layout")}))
    (work / "lef_check.json").write_text(json.dumps({"findings": []}))


@pytest.mark.parametrize("body,words", [
    ("exit 1\n", "LEF did not run: magic ended with exit status 1"),   # Magic does not run
    ("echo APF_LEF_OK\n", "LEF did not run: magic lef.tcl wrote no LEF"),  # says done, writes nothing
])
def test_magic_that_does_not_run_fails(tmp_path, monkeypatch, body, words):
    work = tmp_path / "apf"
    old_products(work)
    fake(tmp_path, monkeypatch, "magic", body)
    with pytest.raises(NaptoError, match=words):
        layout.lef(work)
    for f in ("apf.lef", "lef.json", "lef_check.json"):
        assert not (work / f).exists(), f


@needs_ngspice
@pytest.mark.parametrize("body,words", [
    ("exit 1\n", "did not run: klayout ended with exit status 1"),   # KLayout does not run
    ("exit 0\n", "did not run: klayout wrote no result"),            # runs, writes nothing
    ('for a; do case "$a" in out=*) echo "{" > "${a#out=}";; esac; done\n', "no whole result"),
])
def test_klayout_that_does_not_run_fails(drawn, tmp_path, monkeypatch, capsys, body, words):
    """`napto layout lef` (Magic standing in: it writes the good LEF) with a KLayout that does not
    run or writes nothing whole: exit 2, one line, no verdict left."""
    work, _ = drawn
    mine = tmp_path / "apf"
    old_products(mine, (work / "apf.gds").read_bytes())
    good = work / "apf.lef"
    fake(tmp_path, monkeypatch, "magic", f'cp "{good}" "$APF_LEF"\necho APF_LEF_OK\n')
    fake(tmp_path, monkeypatch, "klayout", body)
    monkeypatch.setattr(layout, "workdir", lambda name="apf": mine)
    assert cli.main(["layout", "lef"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and words in err and "Traceback" not in err
    assert (mine / "apf.lef").read_text() == good.read_text()      # this run's LEF was written
    assert not (mine / "lef.json").exists()
