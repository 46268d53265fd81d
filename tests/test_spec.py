"""Every row of the brief stays in the spec; a limit differs from the brief only with a written reason."""
import pytest

from napto.blocks import apf
from napto.errors import NaptoError
from napto.spec import judge, load

# the brief's table, as limits on the measured quantity
BRIEF = {
    "supply": {"min": 0.855, "max": 0.945},     # 0.9 V, run at +-5 % in the full set
    "fp_low": {"max": 2.0},
    "fp_high": {"min": 20.0},
    "gain_level": {"min": -10.0, "max": -9.0},
    "gain_flatness": {"max": 0.5},
    "phase_fp": {"max": 5.0},
    "thd": {"max": 3.0},
    "noise": {"max": 40.0},
    "idd": {"max": 250.0},
    "area": {"max": 0.02},
}


def test_every_brief_row_present_once():
    ids = [r["id"] for r in apf.load_spec()["rows"]]
    assert sorted(ids) == sorted(BRIEF) and len(ids) == len(set(ids))


@pytest.mark.parametrize("rid", sorted(BRIEF))
def test_limit_is_brief_or_revised_with_reason(rid):
    row = next(r for r in apf.load_spec()["rows"] if r["id"] == rid)
    if "revised" in row:
        assert row["revised"]["from"] == BRIEF[rid]
        assert "hand-analysis.md" in row["revised"]["reason"]
        assert row["limit"] != BRIEF[rid]
    else:
        assert row["limit"] == BRIEF[rid]


def test_judge_takes_worst_of_a_list():
    row = {"limit": {"min": -1.0, "max": 1.0}}
    v = judge(row, [0.2, -0.9, 0.95])
    assert v.value == 0.95 and v.ok and v.margin == pytest.approx(0.05)
    assert not judge(row, [0.0, 1.2]).ok


def test_spec_with_missing_field_is_refused(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("conditions: {}\nrows:\n  - id: x\n    name: x\n    brief: b\n    measure: m\n")
    with pytest.raises(NaptoError, match="lacks unit, limit, bench, corners"):
        load(p)
    p.write_text("rows: [\n")
    with pytest.raises(NaptoError, match="not valid YAML"):
        load(p)
