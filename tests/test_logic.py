import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sopxo import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_answer():
    text = (CASES / "logic_known.log").read_text()
    assert logic.figures(text) == {"logic_failures": 204, "logic_unknown": 1, "logic_checks": 786754}


@pytest.mark.parametrize("case, message", [("logic_missing.log", "no logic_unknown"),
                                           ("logic_doubled.log", "logic_failures printed twice"),
                                           ("logic_garbled.log", "garbled logic_unknown")])
def test_bad_output_fails(case, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.figures((CASES / case).read_text())


@pytest.mark.parametrize("line", ["logic_checks = 1.5", "logic_checks=12", "logic_checks = -3",
                                  "logic_checks = 12 13", "logic_checks: 12"])
def test_garbled_lines_fail(line):
    with pytest.raises(logic.LogicError, match="garbled logic_checks"):
        logic.figures(f"logic_failures = 0\nlogic_unknown = 0\n{line}\n")


def fake_tools(folder, vvp_output, vvp_exit):
    folder.mkdir()
    (folder / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (folder / "vvp").write_text(f"#!/bin/sh\n{shutil.which('cat')} {vvp_output}\nexit {vvp_exit}\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "iverilog is not installed" in captured.err
    assert "=" not in captured.out


def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path / "bin", CASES / "logic_known.log", 1)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert logic.main([str(tmp_path / "run")]) == 2
    captured = capsys.readouterr()
    assert "vvp failed" in captured.err
    assert "=" not in captured.out


def test_figures_pass_through(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path / "bin", CASES / "logic_known.log", 0)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["logic_failures = 204", "logic_unknown = 1",
                                                    "logic_checks = 786754"]


def test_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sopxo.logic", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = logic.figures(done.stdout)
    assert found["logic_failures"] == 0
    assert found["logic_unknown"] == 0
    assert found["logic_checks"] > 100000
