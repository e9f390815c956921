import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from extract import merge_fingers, number  # noqa: E402


def close(value):
    # compare relatively only, since pytest's default absolute tolerance exceeds these values
    return pytest.approx(value, rel=1e-9, abs=0)


def test_number_reads_units():
    assert number("0.5u") == close(0.5e-6)
    assert number("12.3f") == close(12.3e-15)
    with pytest.raises(ValueError):
        number("1x")


def test_fingers_with_swapped_drain_and_source_merge():
    body = ["X0 a g b vss sg13_hv_nmos w=2u l=0.45u ad=1p as=0.5p pd=4u ps=2u",
            "X1 b g a vss sg13_hv_nmos w=2u l=0.45u ad=0.5p as=1p pd=2u ps=4u",
            "X2 a g b vss sg13_hv_nmos w=2u l=0.6u ad=1p as=1p pd=4u ps=4u",
            "C0 a vss 1f"]
    merged = merge_fingers(body)
    assert merged[-1] == "C0 a vss 1f"
    assert len(merged) == 3
    words = merged[0].split()
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    values = dict(word.split("=") for word in words[6:])
    assert number(values["w"]) == close(4e-6)
    assert values["ng"] == "2"
    assert number(values["ad"]) == close(2e-12)
    assert number(values["as"]) == close(1e-12)
    assert number(values["pd"]) == close(8e-6)
    assert number(values["ps"]) == close(4e-6)
    assert "ng=1" in merged[1]
