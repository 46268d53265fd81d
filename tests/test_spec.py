"""The spec loader and the judge: worst of a list, no number is a failure, bad files refused."""
import math

import pytest

from napto.errors import NaptoError
from napto.spec import judge, load


def test_judge_takes_worst_of_a_list():
    row = {"limit": {"min": -1.0, "max": 1.0}}
    v = judge(row, [0.2, -0.9, 0.95])
    assert v.value == 0.95 and v.ok and v.margin == pytest.approx(0.05)
    assert not judge(row, [0.0, 1.2]).ok


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "x"])
@pytest.mark.parametrize("where", [0, 1, 2])
def test_no_number_anywhere_in_a_list_fails(bad, where):
    """A NaN (or inf, None, text) is never skipped: wherever it stands in the list, the row fails."""
    vals = [0.1, 0.2, 0.3]
    vals[where] = bad
    v = judge({"limit": {"max": 1.0}}, vals)
    assert not v.ok and v.error.startswith("no number")


@pytest.mark.parametrize("measured", [None, [], math.nan, ValueError("bench failed")])
def test_missing_or_failed_is_a_failure(measured):
    v = judge({"limit": {"max": 1.0}}, measured)
    assert not v.ok and v.error


def test_spec_with_missing_field_is_refused(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("conditions: {}\nrows:\n  - id: x\n    name: x\n    brief: b\n    measure: m\n")
    with pytest.raises(NaptoError, match="lacks unit, limit, bench, corners"):
        load(p)
    p.write_text("rows: [\n")
    with pytest.raises(NaptoError, match="not valid YAML"):
        load(p)


@pytest.mark.parametrize("limit,corners,words", [
    ("{max: .nan}", "all", "not a number"),
    ("{max: 1, typ: 0}", "all", "min and/or max"),
    ("{max: 1}", "some", "corners must be"),
])
def test_bad_row_is_refused(tmp_path, limit, corners, words):
    p = tmp_path / "spec.yaml"
    p.write_text("conditions: {}\nrows:\n  - {id: x, name: x, brief: b, measure: m, unit: u, bench: b, "
                 f"corners: {corners}, limit: {limit}}}\n")
    with pytest.raises(NaptoError, match=words):
        load(p)
