import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_summary  # noqa: E402


def write_run(root, bench, where, **logs):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / f"{name}.log").write_text(text)
    return folder


def test_sums_deck_post_and_command_runs(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="rise = 1\ncpu_s = 60.0\n", post="cpu_post_s = 1.5\n")
    write_run(root, "driver", "ss", run="cpu_s = 90\n", post="cpu_post_s = 0.5\n")
    write_run(root, "trim", "tt_sample_1", command="code = 8\ncpu_s = 600\n")
    rows, total = cpu_summary.summary([root])
    assert {(bench, count, seconds) for _, bench, count, seconds in rows} == {("driver", 2, 152.0), ("trim", 1, 600.0)}
    assert total == pytest.approx(752.0)


def test_runs_of_a_nested_spec_folder_are_counted_apart(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="cpu_s = 10\n")
    write_run(root / "faults" / "fast_turn_on", "driver", "tt", run="cpu_s = 20\n")
    rows, total = cpu_summary.summary([root])
    assert {bench: seconds for _, bench, _, seconds in rows} == {"driver": 10.0, "faults/fast_turn_on/driver": 20.0}
    assert total == 30.0


def test_a_run_without_cpu_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="cpu_s = 10\n")
    write_run(root, "sim", "ss", command="Timestep too small\n")
    with pytest.raises(ValueError, match="no cpu_s"):
        cpu_summary.summary([root])


def test_a_garbled_cpu_figure_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "sim", "tt", command="cpu_s = 12..5\n")
    with pytest.raises(ValueError, match="unreadable"):
        cpu_summary.summary([root])


def test_a_negative_or_missing_output_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "sim", "tt", command="cpu_s = -3\n")
    with pytest.raises(ValueError, match="is -3"):
        cpu_summary.summary([root])
    with pytest.raises(ValueError, match="no signoff output"):
        cpu_summary.summary([tmp_path / "absent"])
