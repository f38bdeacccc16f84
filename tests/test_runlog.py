import pytest

from sopxo import runlog


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: sopxo\nDoing analysis at TEMP = 27.000000\nrn_ohm = 371.1\n")
    runlog.check(log)
    assert runlog.main([str(log)]) == 0


def test_transient_fallback_is_void(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix\nNote: Transient op started\nrn_ohm = 371.1\n")
    with pytest.raises(runlog.RunLogError, match="fell back"):
        runlog.check(log)
    assert runlog.main([str(log)]) == 2
    assert "fell back" in capsys.readouterr().err


def test_missing_and_empty_logs_fail(tmp_path, monkeypatch):
    with pytest.raises(runlog.RunLogError, match="no simulator log"):
        runlog.check(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(runlog.RunLogError, match="empty"):
        runlog.check(tmp_path / "run.log")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runlog.main([]) == 2


def test_default_log_follows_signoff_dir(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("rn_ohm = 300\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.main([]) == 0


def test_clock_and_settle_refuse_a_void_run(tmp_path, capsys):
    from sopxo import clock, settle
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\n")
    data = tmp_path / "missing.dat"
    assert clock.main([str(data), "--log", str(log)]) == 2
    assert "fell back" in capsys.readouterr().err
    assert settle.main([str(data), "--ramp-end", "1e-6", "--figure", "a=xi", "--log", str(log)]) == 2
    assert "fell back" in capsys.readouterr().err
