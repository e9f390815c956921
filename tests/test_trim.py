import math
import subprocess
import sys
from pathlib import Path

import pytest

from moundpump.trim import TrimError, choose_code

ROOT = Path(__file__).resolve().parents[1]


def line(slope, vout_at_zero, codes=(0, 15)):
    return [vout_at_zero + slope * code for code in codes], list(codes)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "moundpump.trim", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# known slopes

def test_production_example():
    code, predicted = choose_code([2.912, 3.208], [0, 15])
    assert code == 4
    assert predicted == pytest.approx(2.912 + 4 * 0.296 / 15, abs=1e-9)


@pytest.mark.parametrize(
    "slope, vout_at_zero, expected",
    [
        (0.020, 2.840, 8),
        (0.020, 2.900, 5),
        (0.015, 2.900, 7),
        (0.028, 2.800, 7),
        (0.012, 2.950, 4),
        (0.025, 2.880, 5),
    ],
)
def test_known_slopes(slope, vout_at_zero, expected):
    readings, codes = line(slope, vout_at_zero)
    code, predicted = choose_code(readings, codes)
    assert code == expected
    assert predicted == pytest.approx(vout_at_zero + slope * expected, abs=1e-9)


def test_reads_at_other_codes():
    readings, codes = line(0.020, 2.860, codes=(3, 12))
    assert choose_code(readings, codes)[0] == 7


# exact half codes round up, towards the higher VHV

@pytest.mark.parametrize(
    "readings, expected",
    [
        ([2.910, 3.210], 5),
        ([2.950, 3.250], 3),
        ([2.850, 3.150], 8),
    ],
)
def test_half_code_rounds_up(readings, expected):
    assert choose_code(readings, [0, 15])[0] == expected
    assert choose_code(readings[::-1], [15, 0])[0] == expected


def test_just_below_half_rounds_down():
    assert choose_code([2.9101, 3.2101], [0, 15])[0] == 4


# clamping at the ends of the code range

def test_clamp_low():
    code, predicted = choose_code([3.030, 3.330], [0, 15])
    assert code == 0
    assert predicted == pytest.approx(3.030)


def test_clamp_high():
    code, predicted = choose_code([2.670, 2.970], [0, 15])
    assert code == 15
    assert predicted == pytest.approx(2.970)


# both orders

@pytest.mark.parametrize("slope, vout_at_zero", [(0.020, 2.840), (0.017, 2.915), (0.026, 2.790)])
def test_order_does_not_matter(slope, vout_at_zero):
    readings, codes = line(slope, vout_at_zero)
    forward = choose_code(readings, codes)
    backward = choose_code(readings[::-1], codes[::-1])
    assert forward == backward


# refusals

@pytest.mark.parametrize(
    "readings, codes, message",
    [
        ([3.208, 2.912], [0, 15], "slope"),
        ([3.000, 3.000], [0, 15], "slope"),
        ([2.900, 2.930], [0, 15], "slope"),
        ([2.600, 3.300], [0, 15], "slope"),
        ([2.912], [0, 15], "two readings"),
        ([2.912, 3.000, 3.208], [0, 15], "two readings"),
        ([2.912, None], [0, 15], "finite"),
        ([2.912, math.nan], [0, 15], "finite"),
        ([2.912, math.inf], [0, 15], "finite"),
        ([2.550, 3.208], [0, 15], "outside"),
        ([2.912, 3.450], [0, 15], "outside"),
        ([2.912, 3.208], [0, 0], "both readings"),
        ([2.912, 3.208], [-1, 15], "code -1"),
        ([2.912, 3.208], [0, 16], "code 16"),
        ([2.912, 3.208], [0], "two codes"),
    ],
)
def test_refusals(readings, codes, message):
    with pytest.raises(TrimError, match=message):
        choose_code(readings, codes)


def test_predicted_outside_window_high():
    with pytest.raises(TrimError, match="predicted"):
        choose_code([3.100, 3.400], [0, 15])


def test_predicted_outside_window_low():
    with pytest.raises(TrimError, match="predicted"):
        choose_code([2.620, 2.920], [0, 15])


# command line

def test_cli_production_example():
    for vout, codes in (("2.912 3.208", "0 15"), ("3.208 2.912", "15 0")):
        result = run_cli("--vout", vout, "--codes", codes)
        assert result.returncode == 0
        assert result.stdout == "4\n"


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--codes", "0 15"], "vout"),
        (["--vout", "2.912", "--codes", "0 15"], "vout"),
        (["--vout", "2.912 abc", "--codes", "0 15"], "vout"),
        (["--vout", "2.912 nan", "--codes", "0 15"], "vout"),
        (["--vout", "3.208 2.912", "--codes", "0 15"], "slope"),
        (["--vout", "2.912 3.208", "--codes", "0 15.5"], "codes"),
        (["--vout", "2.912 3.208"], "codes"),
    ],
)
def test_cli_refusals(arguments, message):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
