"""tools/unjudged_rows.py: the stand-in that reads signoff's table for the rows its stopped spec check left."""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import unjudged_rows  # noqa: E402
from datasheet_table import RunError  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "unjudged_run"


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def stand_in(run, pending=None):
    return unjudged_rows.main(run, run / "mini.toml", pending or run / "pending")


def test_listed_miss_stands(tmp_path, capsys):
    run = copy_run(tmp_path)
    assert stand_in(run) == 0
    out = capsys.readouterr().out
    assert "row_c [listed in pending]" in out
    assert "2 rows of mini after signoff's stop" in out
    assert "row_a" not in out  # judged by signoff, so not read again


def test_unlisted_miss_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    (run / "pending").write_text("mini:spec:run     tool: the test's stopped spec check\n")
    assert stand_in(run) == 1
    assert "1 missed and not listed: row_c" in capsys.readouterr().out


def test_stretch_is_not_held(tmp_path, capsys):
    run = copy_run(tmp_path)
    assert stand_in(run) == 0
    assert "row_d (stretch, not held)" in capsys.readouterr().out


def test_nothing_to_stand_in_for(tmp_path, capsys):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "run"]
    (run / "report.json").write_text(json.dumps(report))
    assert stand_in(run) == 0
    assert "nothing to stand in for" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 2 | V | tt |", "| 2 V tt |"))
    with pytest.raises(RunError):
        stand_in(run)


def test_table_missing_a_row_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "second row" not in line) + "\n")
    with pytest.raises(RunError):
        stand_in(run)


def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(OSError):
        stand_in(run)


def test_command_line_exit_codes(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    import subprocess
    done = subprocess.run([sys.executable, str(Path(unjudged_rows.__file__)), str(run), str(run / "mini.toml"),
                           str(run / "pending")], capture_output=True, text=True)
    assert done.returncode == 2
    assert "cannot run" in done.stderr
