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
    rows, total, unread = cpu_summary.summary([root])
    assert unread == []
    assert {(bench, count, seconds) for _, bench, count, seconds in rows} == {("driver", 2, 152.0), ("trim", 1, 600.0)}
    assert total == pytest.approx(752.0)


def test_runs_of_a_nested_spec_folder_are_counted_apart(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="cpu_s = 10\n")
    write_run(root / "faults" / "fast_turn_on", "driver", "tt", run="cpu_s = 20\n")
    rows, total, unread = cpu_summary.summary([root])
    assert unread == []
    assert {bench: seconds for _, bench, _, seconds in rows} == {"driver": 10.0, "faults/fast_turn_on/driver": 20.0}
    assert total == 30.0


def test_a_run_without_cpu_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="cpu_s = 10\n")
    write_run(root, "sim", "ss", command="Timestep too small\n")
    rows, total, unread = cpu_summary.summary([root])
    assert total == 10.0
    assert len(unread) == 1 and "no cpu_s" in unread[0]


def test_a_garbled_cpu_figure_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "sim", "tt", command="cpu_s = 12..5\n")
    _, _, unread = cpu_summary.summary([root])
    assert len(unread) == 1 and "unreadable" in unread[0]


def test_a_negative_or_missing_output_fails(tmp_path):
    root = tmp_path / "moundpump"
    write_run(root, "sim", "tt", command="cpu_s = -3\n")
    _, _, unread = cpu_summary.summary([root])
    assert len(unread) == 1 and "is -3" in unread[0]
    with pytest.raises(ValueError, match="no signoff output"):
        cpu_summary.summary([tmp_path / "absent"])


def test_the_command_fails_after_its_table(tmp_path, capsys):
    root = tmp_path / "moundpump"
    write_run(root, "driver", "tt", run="cpu_s = 60\n")
    write_run(root, "sim", "ss", command="Timestep too small\n")
    with pytest.raises(SystemExit) as stop:
        cpu_summary.main(["cpu_summary.py", str(root)])
    assert "no cpu_s" in str(stop.value)
    assert "bench CPU of the readable runs: 1.0 CPU-minutes" in capsys.readouterr().out
