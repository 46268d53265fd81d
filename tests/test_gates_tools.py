"""A gate whose tool did not run fails: every layout step (GDS, DRC on both decks, extraction for
LVS and PEX, LVS, and the planted faults' LVS) run with a stand-in tool first on PATH, after a
clean report and a clean verdict of an earlier run were left in its work folder. Each stand-in
crashes, prints nothing and exits 0, or writes a report cut short before its final line; each
run must end in a one-line error saying the step did not run, and no clean verdict may remain.

The stand-ins are shell scripts written here, into the test's own folder; the layout is a copy of
the drawn one (conftest.py: drawn_layout), not redrawn. Where the tool under test is netgen or
KLayout, Magic is a stand-in that ran (it hands over a real extraction made once).
"""
import json
import os
import shutil
from pathlib import Path

import pytest

from napto import layout
from napto.errors import NaptoError
from napto.pdk import REPO

CASES = REPO / "tests" / "cases"

# netgen: its report is its last argument
NETGEN = {
    "crash": 'echo "netgen: crashed" >&2\nexit 139\n',
    "silent": "exit 0\n",
    # a report cut short before its final result (stdout saying a match is no evidence)
    "no final result": 'eval rpt=\\${$#}\nprintf "Netgen 1.5\\nSubcircuit summary:\\n" > "$rpt"\n'
                       'echo "Final result: Circuits match uniquely."\nexit 0\n',
    "empty final result": 'eval rpt=\\${$#}\nprintf "Subcircuit pins:\\n\\nFinal result: \\n" > "$rpt"\nexit 0\n',
}

# KLayout (DRC): its report is "-rd report=PATH"
_KL_REPORT = 'for a in "$@"; do case "$a" in report=*) rpt="${a#report=}";; esac; done\n'
KLAYOUT = {
    "crash": 'echo "klayout: not found" >&2\nexit 127\n',
    "silent": "exit 0\n",
    "cut short": _KL_REPORT + "printf '<?xml version=\"1.0\"?>\\n<report-database>\\n <top-cell>apf</top-cell>\\n"
                              " <items>\\n' > \"$rpt\"\nexit 0\n",
}

# Magic: its script is its last argument; "cut short" prints each script's end marker but leaves
# its product incomplete (a GDS without its end record, a DRC listing that lost lines of its
# total, an extraction without its .ends)
MAGIC = {
    "crash": 'echo "magic: segmentation fault" >&2\nexit 139\n',
    "silent": "exit 0\n",
    "cut short": 'eval s=\\${$#}\ncase "$(basename "$s")" in\n'
                 '  apf.tcl) printf "HEADER" > apf.gds; printf "APF_BBOX 0 0 10 10\\nAPF_PWELL 1 1\\nAPF_LAYOUT_OK\\n";;\n'
                 '  drc.tcl) printf "DRC 1 m1.1\\nDRC_TOTAL 3\\n";;\n'
                 '  extract.tcl) printf ".subckt apf VDD VSS IN VC OUT\\nXM1 VDD VDD X X n\\n" > apf.$APF_EXTRACT.spice;'
                 ' printf ".subckt apf_flat VDD VSS IN VC OUT\\n" >> apf.$APF_EXTRACT.spice; echo APF_EXTRACT_OK;;\n'
                 "esac\nexit 0\n",
}


@pytest.fixture(scope="module")
def extracted(drawn_layout, tmp_path_factory):
    """The real extraction of the drawn layout for LVS, made once (a test of netgen or KLayout
    gets it from a Magic stand-in that copies it: a magic that ran, not the tool under test)."""
    from napto.faults import _layout_copy
    work = tmp_path_factory.mktemp("extracted")
    _layout_copy(drawn_layout, work)
    return layout.extract(work, "lvs")


def magic_that_ran(tmp_path, monkeypatch, extracted):
    """A Magic stand-in that ran: the extraction copied from a real one, a clean DRC listing of
    the drawn cell (its bounding box as the GDS step reported it)."""
    box = " ".join(f"{v:.3f}" for v in json.loads((extracted.parent / "layout.json").read_text())["bbox_um"])
    stand_in(tmp_path, monkeypatch, "magic",
             f'eval s=\\${{$#}}\ncase "$(basename "$s")" in\n'
             f'  drc.tcl) printf "DRC_CELL {box}\\nDRC_TOTAL 0\\n";;\n'
             f'  extract.tcl) cp "{extracted}" apf.lvs.spice; echo APF_EXTRACT_OK;;\n'
             f'  *) exit 3;;\nesac\nexit 0\n')


def stand_in(tmp_path, monkeypatch, tool: str, body: str):
    """A stand-in for *tool*, first on PATH."""
    d = tmp_path / "bin"
    d.mkdir(exist_ok=True)
    exe = d / tool
    exe.write_text("#!/bin/sh\n# a stand-in for " + tool + " (a test input, not a tool)\n" + body)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which(tool) == str(exe)


CLEAN_LVS_RPT = "Netlists match uniquely.\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n"
WHOLE_EXT = ".subckt apf VDD VSS IN VC OUT\n.ends\n"


def leave_stale(work, step) -> dict:
    """A clean report and verdict of an earlier run of *step* in *work*: {name: text}."""
    verdict = json.dumps({"block": "apf", "clean": True})
    stale = {"lvs": {"lvs.rpt": CLEAN_LVS_RPT, "apf.lvs.spice": WHOLE_EXT, "lvs.json": verdict},
             "drc": {"drc_klayout.lyrdb": (CASES / "drc_clean.lyrdb").read_text()
                     .replace("<top-cell>TOP<", "<top-cell>apf<"),
                     "drc_magic.log": "(an earlier run)\nDRC_TOTAL 0\n", "drc.json": verdict},
             "pex": {"apf.pex.spice": WHOLE_EXT.replace("apf ", "apf_flat "), "apf.pex.sim.spice": WHOLE_EXT,
                     "pex.json": json.dumps({"netlist": str(work / "apf.pex.sim.spice")})},
             "gds": {"layout.json": (work / "layout.json").read_text()}}[step]
    for name, text in stale.items():
        (work / name).write_text(text)
    return stale


def did_not_run(step_words, fn, *args):
    with pytest.raises(NaptoError, match=f"{step_words} did not run") as e:
        fn(*args)
    assert "\n" not in str(e.value)
    return str(e.value)


def stale_left(work, stale: dict) -> list:
    """The old products still there as they were, and any verdict JSON at all (a step that did
    not run writes none)."""
    left = [n for n, text in stale.items() if (work / n).is_file() and (work / n).read_text() == text]
    return left + [j for j in ("lvs.json", "drc.json", "pex.json", "layout.json")
                   if j in stale and (work / j).exists() and j not in left]


# ---------------------------------------------------------------------- LVS (netgen)

@pytest.mark.parametrize("kind", list(NETGEN))
def test_lvs_whose_netgen_did_not_run_fails(layout_work, extracted, tmp_path, monkeypatch, kind):
    magic_that_ran(tmp_path, monkeypatch, extracted)
    stand_in(tmp_path, monkeypatch, "netgen", NETGEN[kind])
    stale = leave_stale(layout_work, "lvs")
    msg = did_not_run("LVS", layout.lvs, layout_work)
    assert stale_left(layout_work, stale) == []
    if kind == "crash":
        assert "exit status 139" in msg
    if kind == "silent":
        assert "no report" in msg
        assert not (layout_work / "lvs.rpt").exists()       # the old report was removed first
    if "final result" in kind:
        assert "final result" in msg


def test_lvs_that_did_not_run_exits_2_and_unmet_says_not_run(layout_work, extracted, tmp_path, monkeypatch, capsys):
    """`napto layout lvs`: exit 2, one line; `napto unmet` then lists LVS as not run."""
    from napto import cli, unmet
    magic_that_ran(tmp_path, monkeypatch, extracted)
    stand_in(tmp_path, monkeypatch, "netgen", NETGEN["crash"])
    leave_stale(layout_work, "lvs")
    monkeypatch.setattr(layout, "workdir", lambda name="apf": layout_work)
    assert cli.main(["layout", "lvs"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("napto: error: LVS did not run:") and "\n" not in err
    entries = [e for e in unmet.layout_entries(tmp_path / "build") if e.row == "LVS"]
    assert [e.missing.split(":")[0] for e in entries] == ["not run"]


def test_a_planted_fault_whose_lvs_did_not_run_is_not_judged(layout_work, extracted, tmp_path, monkeypatch):
    """napto faults: a netlist fault judged by LVS, with netgen crashing, stops the run with the
    one line (neither caught nor missed), and an old results file does not survive the run."""
    from napto import faults
    from napto.blocks import apf
    magic_that_ran(tmp_path, monkeypatch, extracted)
    stand_in(tmp_path, monkeypatch, "netgen", NETGEN["silent"])
    f = {"id": "vcr_w_past", "kind": "netlist", "what": "x", "caught_by": ["lvs"], "lvs_why": "property",
         "edits": [["W='apf_wr'", "W='1.02*apf_wr'"]]}
    did_not_run("LVS", faults._netlist_fault, f, apf.NETLIST.read_text(), None, None, {}, None, layout_work)
    # the whole run: its good layout copied, not drawn; the old JSON saying all caught removed
    monkeypatch.setattr(faults, "load_faults", lambda path=None, rows=None: [f])
    monkeypatch.setattr(layout, "gds", lambda work=None, **k: faults._layout_copy(layout_work, work))
    monkeypatch.setattr(apf, "characterise", lambda *a, **k: {"tt": {}})    # no spec row is judged
    results = tmp_path / "faults.json"
    results.write_text(json.dumps({"block": "apf", "all_caught": True, "faults": [{"id": "vcr_w_past", "caught": True}]}))
    did_not_run("LVS", faults.run_faults, "apf", tmp_path / "faults.md", results)
    assert not results.exists() and not (tmp_path / "faults.md").exists()


# ---------------------------------------------------------------------- DRC (Magic, KLayout)

@pytest.mark.parametrize("kind", list(KLAYOUT))
def test_drc_whose_klayout_did_not_run_fails(layout_work, extracted, tmp_path, monkeypatch, kind):
    magic_that_ran(tmp_path, monkeypatch, extracted)
    stand_in(tmp_path, monkeypatch, "klayout", KLAYOUT[kind])
    stale = leave_stale(layout_work, "drc")
    msg = did_not_run(r"DRC \(KLayout\)", layout.drc, layout_work)
    assert stale_left(layout_work, stale) == []
    assert {"crash": "exit status 127", "silent": "wrote no report", "cut short": "not a whole report"}[kind] in msg


@pytest.mark.parametrize("kind", list(MAGIC))
@pytest.mark.parametrize("step", ["drc", "lvs", "pex", "gds"])
def test_a_step_whose_magic_did_not_run_fails(layout_work, tmp_path, monkeypatch, kind, step):
    """Magic draws (gds), checks (drc) and extracts (lvs, pex): crashed, silent or cut short, the
    step fails, its old report and verdict gone."""
    stand_in(tmp_path, monkeypatch, "magic", MAGIC[kind])
    stale = leave_stale(layout_work, step)
    words = {"drc": r"DRC \(Magic\)", "lvs": r"extraction \(lvs\)", "pex": r"extraction \(pex\)", "gds": "GDS"}[step]
    fn = {"drc": layout.drc, "lvs": layout.lvs, "pex": layout.pex, "gds": layout.gds}[step]
    msg = did_not_run(words, fn, layout_work)
    assert stale_left(layout_work, stale) == []
    if kind == "crash":
        assert "exit status 139" in msg
    if kind == "silent":
        assert "stopped before the end" in msg
    if kind == "cut short":
        assert {"drc": "not its total", "lvs": ".ends", "pex": ".ends", "gds": "end-of-library"}[step] in msg


# ---------------------------------------------------------------------- the readers alone

@pytest.mark.parametrize("out,ok", [
    ("DRC 2 m1.1\nDRC 1 capm.11\nDRC_TOTAL 3\n", True),
    ("DRC_TOTAL 0\n", True),
    ("DRC 2 m1.1\nDRC 1 capm.11\n", False),                 # no total: cut short
    ("DRC 2 m1.1\nDRC_TOTAL 3\n", False),                   # a rule's lines lost
    ("DRC_TOTAL 0\nDRC_TOTAL 0\n", False),
])
def test_magic_drc_listing_must_end_with_its_total(out, ok):
    if ok:
        assert sum(layout.magic_counts(out).values()) == int(out.rsplit(" ", 1)[1])
    else:
        did_not_run(r"DRC \(Magic\)", layout.magic_counts, out)


def test_klayout_report_must_be_whole_and_of_the_cell(tmp_path):
    whole = (CASES / "drc_one_error.lyrdb").read_text()
    p = tmp_path / "r.lyrdb"
    p.write_text(whole)
    assert layout.klayout_counts(p) == {"m1.1": 1}
    did_not_run(r"DRC \(KLayout\)", layout.klayout_counts, p, "apf")           # the report of another cell
    p.write_text(whole[: whole.index("</report-database>")])
    did_not_run(r"DRC \(KLayout\)", layout.klayout_counts, p)
    p.write_text("<report-database><top-cell>apf</top-cell></report-database>")
    did_not_run(r"DRC \(KLayout\)", layout.klayout_counts, p, "apf")           # no item list


def test_gds_must_end_with_its_end_record(tmp_path, drawn_layout):
    data = (drawn_layout / "apf.gds").read_bytes()
    p = tmp_path / "apf.gds"
    for good in (data, data + b"\0" * 6):
        p.write_bytes(good)
        layout.gds_whole(p, "GDS")
    for bad in (data[:-4], data[: len(data) // 2], b""):
        p.write_bytes(bad)
        did_not_run("GDS", layout.gds_whole, p, "GDS")


@pytest.mark.parametrize("kind", ["crash", "silent"])
def test_a_picture_klayout_did_not_draw_fails(layout_work, tmp_path, monkeypatch, kind):
    """The GDS step's picture: a KLayout that crashes or draws nothing is one line, and no file of
    its own is left (the picture is renamed into place only when written)."""
    stand_in(tmp_path, monkeypatch, "klayout", KLAYOUT[kind])
    did_not_run("GDS picture", layout.render, layout_work, tmp_path / "pic.png")
    assert [p.name for p in tmp_path.iterdir() if "pic" in p.name] == []


# ---------------------------------------------------------------------- a check that checked nothing
# A deck that ran no rule reports no error: zero from it is no pass. The KLayout report must list
# every rule category its deck writes in each group it was asked for (FEOL, BEOL, off-grid; the
# deck lists a rule it ran whether or not it found an error), and the cell Magic checked must be
# the drawn layout (Magic makes an empty cell where it cannot read one, and checks that).

def _without(tmp_path, names, source="drc_clean.lyrdb") -> Path:
    """The real clean report of the kit's deck with the rule categories *names* taken out."""
    import xml.etree.ElementTree as ET
    tree = ET.parse(CASES / source)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if (c.findtext("name") or "").strip("'") in names:
            cats.remove(c)
    p = tmp_path / f"r{len(list(tmp_path.glob('r*.lyrdb')))}.lyrdb"
    tree.write(p, encoding="utf-8", xml_declaration=True)
    return p


def _ran(path) -> set:
    import xml.etree.ElementTree as ET
    return {(c.findtext("name") or "").strip("'") for c in ET.parse(path).getroot().find("categories")}


def test_the_kit_deck_has_three_rule_groups_and_a_whole_report_lists_them_all():
    groups = layout.deck_rule_groups(layout.klayout_deck())
    assert set(groups) == {"FEOL", "BEOL", "off-grid"}
    ran = _ran(CASES / "drc_clean.lyrdb")
    for g, rules in groups.items():
        assert len(rules) >= 20, g                 # a group of the kit's deck checks tens of rules
        assert rules <= ran, (g, sorted(rules - ran)[:5])
    assert any(r.endswith("_OFFGRID") for r in groups["off-grid"]) and "m1.1" in groups["BEOL"] \
        and "poly.1a" in groups["FEOL"]


def test_a_report_with_no_rule_category_did_not_run(tmp_path):
    p = _without(tmp_path, _ran(CASES / "drc_clean.lyrdb"))
    msg = did_not_run(r"DRC \(KLayout\)", layout.klayout_counts, p, "TOP")
    assert "no rule category" in msg


@pytest.mark.parametrize("group", ["FEOL", "BEOL", "off-grid"])
def test_a_report_without_one_rule_group_did_not_run(tmp_path, group):
    """Each group alone left out (the others whole) fails, naming that group."""
    groups = layout.deck_rule_groups(layout.klayout_deck())
    msg = did_not_run(r"DRC \(KLayout\)", layout.klayout_counts, _without(tmp_path, groups[group]), "TOP")
    assert f"{group}: {len(groups[group])} rule(s) absent" in msg
    assert all(f"{g}:" not in msg for g in groups if g != group)


@pytest.mark.parametrize("group", ["FEOL", "BEOL", "off-grid"])
def test_a_report_one_rule_short_did_not_run_and_a_whole_one_counts(tmp_path, group):
    """The count of a group's rules: all of them (just inside) counts; one fewer (just past) fails,
    for the first and the last rule of each group."""
    rules = sorted(layout.deck_rule_groups(layout.klayout_deck())[group])
    assert layout.klayout_counts(CASES / "drc_one_error.lyrdb", "TOP") == {"m1.1": 1}
    for gone in (rules[0], rules[-1]):
        msg = did_not_run(r"DRC \(KLayout\)", layout.klayout_counts,
                          _without(tmp_path, {gone}, "drc_one_error.lyrdb"), "TOP")
        assert f"{group}: 1 rule(s) absent, e.g. {gone}" in msg


DECK = """\
# a small deck of the kit's shape (a test input): groups switched by FEOL / BEOL / OFFGRID
if $feol == "1"
  FEOL = true # do not change
end
poly.width(0.15).output("poly.1a", "width")
if FEOL
  log("FEOL section")
  diff.width(0.15).output("difftap.1", "width")
  if SEAL
    diff.width(0.5).output("seal.1", "seal only")
  end
  [1, 2].each do |i|
    diff.output("loop.#{i}", "in a loop")
  end
end #FEOL
if BEOL
  if backend_flow = AL
    m5.width(1).output("m5.1", "aluminium")
  else
    m5.width(2).output("m5.1cu", "copper")
  end
  m1.width(0.14).output('m1.1', "width # not a comment")
end #BEOL
if OFFGRID
  m1.ongrid(0.005).output("m1_OFFGRID", "grid")
end
"""


def test_the_rules_a_group_always_runs_are_read_from_the_deck(tmp_path):
    """Directly inside a group's block: required; under a further condition, its other branch, or
    outside every group: not; a '#' in a string is no comment."""
    deck = tmp_path / "small.drc"
    deck.write_text(DECK)
    assert layout.deck_rule_groups(deck) == {"FEOL": {"difftap.1"}, "BEOL": {"m1.1"}, "off-grid": {"m1_OFFGRID"}}


@pytest.mark.parametrize("edit,why", [
    (("end #BEOL\n", ""), "unbalanced"),                                     # a block left open
    (("end\npoly.width", "end\nend\npoly.width"), "do not balance"),         # one end too many
    (('  m1.ongrid(0.005).output("m1_OFFGRID", "grid")\n', ""), "no rule in off-grid"),
])
def test_a_deck_whose_groups_cannot_be_read_did_not_run(tmp_path, edit, why):
    deck = tmp_path / "small.drc"
    assert DECK.count(edit[0]) == 1
    deck.write_text(DECK.replace(*edit))
    assert why in did_not_run(r"DRC \(KLayout\)", layout.deck_rule_groups, deck)


BOX = [-10.315, -53.26, 69.375, 28.57]


def test_the_cell_magic_checked_must_be_the_drawn_layout():
    """Each coordinate alone: one internal unit (0.005 um) off either way is the same cell (just
    inside); two units off either way is another cell (just past). An empty cell, no line, or a
    line twice is a DRC that did not run."""
    line = lambda b: "DRC_CELL " + " ".join(f"{v:.3f}" for v in b) + "\nDRC_TOTAL 0\n"
    layout.magic_cell(line(BOX), BOX)
    for i in range(4):
        for d in (-0.005, 0.005):
            layout.magic_cell(line([v + (d if j == i else 0) for j, v in enumerate(BOX)]), BOX)
        for d in (-0.010, 0.010):
            msg = did_not_run(r"DRC \(Magic\)", layout.magic_cell,
                              line([v + (d if j == i else 0) for j, v in enumerate(BOX)]), BOX)
            assert "is not the drawn layout (79.690 x 81.830 um" in msg
    assert "0.005 x 0.005 um" in did_not_run(r"DRC \(Magic\)", layout.magic_cell, line([0, 0, 0.005, 0.005]), BOX)
    did_not_run(r"DRC \(Magic\)", layout.magic_cell, "DRC_TOTAL 0\n", BOX)
    did_not_run(r"DRC \(Magic\)", layout.magic_cell, line(BOX) + line(BOX), BOX)


# the real KLayout, called without some of the deck's switches (a wrapper that drops each with its -rd)
def _klayout_dropping(tmp_path, monkeypatch, switches):
    real = shutil.which("klayout")
    pattern = "|".join(f"{s}=1" for s in switches)
    stand_in(tmp_path, monkeypatch, "klayout",
             'n=$#; i=0; rd=""\nwhile [ $i -lt $n ]; do a=$1; shift; i=$((i+1))\n'
             f'  case "$a" in\n    {pattern}) rd="";;\n'
             '    -rd) [ -n "$rd" ] && set -- "$@" "$rd"; rd=-rd;;\n'
             '    *) [ -n "$rd" ] && set -- "$@" "$rd"; rd=""; set -- "$@" "$a";;\n  esac\ndone\n'
             f'exec "{real}" "$@"\n')


@pytest.mark.parametrize("switches,words", [
    (("feol", "beol", "offgrid"), "holds no rule category"),
    (("beol",), "BEOL: "),
    (("offgrid",), "off-grid: "),
    (("feol",), "FEOL: "),
])
def test_drc_whose_klayout_deck_ran_no_rule_or_left_a_group_out_fails(layout_work, tmp_path, monkeypatch,
                                                                     switches, words):
    """The kit's deck on the drawn layout, run by the real KLayout without its group switches:
    a report with no category, or without one group, is a DRC that did not run."""
    _klayout_dropping(tmp_path, monkeypatch, switches)
    stale = leave_stale(layout_work, "drc")
    msg = did_not_run(r"DRC \(KLayout\)", layout.drc, layout_work)
    assert words in msg and stale_left(layout_work, stale) == []


def test_drc_of_a_layout_magic_could_not_read_fails(layout_work, tmp_path, monkeypatch, capsys):
    """The drawn layout's apf.mag removed (the GDS kept): the real Magic makes an empty cell and
    checks it; the step fails with one line, exit 2, and the unmet list says DRC was not run."""
    from napto import cli, unmet
    (layout_work / "apf.mag").unlink()
    stale = leave_stale(layout_work, "drc")
    assert "could not read the cell apf" in did_not_run(r"DRC \(Magic\)", layout.drc, layout_work)
    assert stale_left(layout_work, stale) == []
    monkeypatch.setattr(layout, "workdir", lambda name="apf": layout_work)
    assert cli.main(["layout", "drc"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("napto: error: DRC (Magic) did not run:") and "\n" not in err
    entries = [e for e in unmet.layout_entries(tmp_path / "build") if e.row == "DRC"]
    assert [e.missing.split(":")[0] for e in entries] == ["not run"]


def test_drc_of_another_cell_fails_even_when_magic_says_nothing_of_it(layout_work, tmp_path, monkeypatch):
    """A Magic that read some cell without a word (no "couldn't be read"), but not the drawn one."""
    stand_in(tmp_path, monkeypatch, "magic", 'printf "DRC_CELL 0.000 0.000 0.005 0.005\\nDRC_TOTAL 0\\n"\n')
    assert "is not the drawn layout" in did_not_run(r"DRC \(Magic\)", layout.drc, layout_work)


def test_the_whole_drc_of_the_drawn_layout_is_clean(layout_work):
    """Just inside: both real decks, all groups, the drawn cell: clean, and every rule listed."""
    res = layout.drc(layout_work)
    assert res["clean"] is True and res["magic_total"] == 0 and res["klayout_total"] == 0
    ran = _ran(layout_work / "drc_klayout.lyrdb")
    assert all(rules <= ran for rules in layout.deck_rule_groups(layout.klayout_deck()).values())


@pytest.mark.parametrize("step,words", [("lvs", r"extraction \(lvs\)"), ("pex", r"extraction \(pex\)"),
                                        ("lef", "LEF")])
def test_a_step_on_a_layout_magic_could_not_read_fails(layout_work, step, words):
    """Extraction and the LEF view load the drawn layout too: with apf.mag removed, the real Magic
    works on an empty cell; each step fails with one line and leaves no verdict."""
    (layout_work / "apf.mag").unlink()
    fn = {"lvs": layout.lvs, "pex": layout.pex, "lef": layout.lef}[step]
    assert "could not read the cell apf" in did_not_run(words, fn, layout_work)
    assert not any((layout_work / j).exists() for j in ("lvs.json", "pex.json", "lef.json"))
