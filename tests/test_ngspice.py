import subprocess

import pytest

from model import ngspice


def fake_run(monkeypatch, log_text, returncode=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(ngspice.subprocess, "run", run)


def test_operating_point_found_after_a_failed_stepping(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Note: Starting dynamic gmin stepping\n"
                          "Warning: Dynamic gmin stepping failed\n"
                          "Note: Starting true gmin stepping\n"
                          "Note: True gmin stepping completed\nop_pd = 0.76\n")
    assert "op_pd" in ngspice.run(tmp_path, "deck.sp")


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Warning: source stepping failed\n"
                          "Note: Transient op started\n"
                          "Note: Transient op finished successfully\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "deck.sp")


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "Warning: singular matrix",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_errors_fail(tmp_path, monkeypatch, line):
    fake_run(monkeypatch, line + "\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "deck.sp")


def test_exit_status_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, "", returncode=1)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, "deck.sp")
