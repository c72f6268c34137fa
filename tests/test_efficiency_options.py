"""Tests of the efficiency command's options and its ls_cmp offset copy of the top"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import efficiency  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_views_default_to_both_and_take_one():
    assert efficiency.arguments([]) == (("extracted", "schematic"), None)
    assert efficiency.arguments(["--views", "extracted", "--ls-offset-mv", "-2.66"]) == (("extracted",), -2.66)
    assert efficiency.arguments(["--views", "schematic,extracted"])[0] == ("schematic", "extracted")


@pytest.mark.parametrize("views", ["nokit", "", "extracted,extracted"])
def test_unknown_or_repeated_views_fail(views):
    with pytest.raises(SystemExit):
        efficiency.arguments(["--views", views])


def test_garbled_offset_fails():
    with pytest.raises(SystemExit):
        efficiency.arguments(["--ls-offset-mv", "early"])


def test_offset_source_lifts_the_comparator_input_for_an_earlier_zero(tmp_path):
    copy = efficiency.offset_top(ROOT, -2.66, str(tmp_path))
    with open(copy) as handle:
        lines = handle.read().split("\n")
    source = [line for line in lines if line.startswith("Vls_offset")]
    comparator = [line for line in lines if line.startswith("Xls ")]
    assert source == ["Vls_offset SNSL_OFFSET SNSL 2.66m"]
    assert len(comparator) == 1 and comparator[0].startswith("Xls SNSL_OFFSET REFL ")
    # the other polarity gives the other sign
    copy = efficiency.offset_top(ROOT, 1.5, str(tmp_path))
    with open(copy) as handle:
        assert "Vls_offset SNSL_OFFSET SNSL -1.5m" in handle.read()


def test_top_without_the_comparator_fails(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "varirail.sp").write_text(".subckt varirail A B\n.ends varirail\n")
    with pytest.raises(SystemExit):
        efficiency.offset_top(str(tmp_path), -2.66, str(tmp_path))
