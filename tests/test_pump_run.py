import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_run  # noqa: E402


def test_second_deck_follows_on_from_the_last_time_point():
    first = {"time": np.array([0.0, 1e-6, 4e-6]), "v(vhv)": np.array([3.0, 2.9, 2.5])}
    second = {"time": np.array([0.0, 1e-8, 2e-6]), "v(vhv)": np.array([2.5, 2.49, 1.0])}
    waves = pump_run.joined(first, second)
    assert waves["time"] == pytest.approx([0.0, 1e-6, 4e-6, 4.01e-6, 6e-6])
    assert waves["v(vhv)"] == pytest.approx([3.0, 2.9, 2.5, 2.49, 1.0])


def test_decks_that_wrote_different_vectors_are_refused():
    first = {"time": np.array([0.0, 1e-6]), "v(vhv)": np.array([3.0, 2.9])}
    second = {"time": np.array([0.0, 1e-6]), "v(mid)": np.array([2.0, 2.0])}
    with pytest.raises(ValueError):
        pump_run.joined(first, second)


def test_every_continued_deck_exists():
    for deck in pump_run.CONTINUED.values():
        assert (pump_run.ROOT / "benches" / f"{deck}.sp").is_file()
