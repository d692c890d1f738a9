import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spice_run as sr  # noqa: E402


def test_log_errors():
    text = ("No. of Data Rows : 1\nError: unknown subckt: x1 a b zqcal\n"
            "doAnalyses: TRAN:  Timestep too small; trouble with node x\nerrors = 0\n")
    bad = sr.log_errors(text)
    assert len(bad) == 2 and "unknown subckt" in bad[0] and "Timestep" in bad[1]


def test_log_errors_of_the_mismatch_loops():
    text = ("No. of Data Rows : 1\nError: unknown subckt: xzq zq zqcal\n"
            "doAnalyses: TRAN:  Timestep too small; trouble with node x\n"
            "Error: no such device or model name n.xzq.npz\n"
            "Warning: unknown parameter delvtrand\n")
    bad = sr.log_errors(text)
    assert len(bad) == 4 and "Timestep" in bad[1] and "delvtrand" in bad[3]


def test_run_deck_refuses_a_run_without_its_end_mark(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'analysis done'\n")
    fake.chmod(0o755)
    sr.write_spiceinit(str(tmp_path), ["set noaskquit"])
    assert "set noaskquit" in (tmp_path / ".spiceinit").read_text()
    with pytest.raises(sr.BenchError, match="no end marker"):
        sr.run_deck(str(tmp_path), "x", "x deck\n.end\n", "X_DONE")
    fake.write_text("#!/bin/sh\necho X_DONE\n")
    out, cpu = sr.run_deck(str(tmp_path), "x", "x deck\n.end\n", "X_DONE")
    assert "X_DONE" in out and cpu >= 0 and (tmp_path / "x.sp").read_text() == "x deck\n.end\n"
    fake.write_text("#!/bin/sh\necho X_DONE\nexit 3\n")
    with pytest.raises(sr.BenchError, match="exit code 3"):
        sr.run_deck(str(tmp_path), "x", "x deck\n.end\n", "X_DONE")


def test_run_deck_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sr.BenchError, match="not on PATH"):
        sr.run_deck(str(tmp_path), "x", "x deck\n.end\n", "X_DONE")
