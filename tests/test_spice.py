"""Reading ngspice output for the command benches."""

import pytest

from ilcm import spice


def test_values_take_numbers_and_the_last_of_a_name():
    text = "ta0 = 4.2e-08\n  tb0   =  7.4e-08\nnoise here\nta0 = 5.0e-08\n"
    assert spice.values(text) == {"ta0": 5.0e-08, "tb0": 7.4e-08}


def test_values_drop_a_failed_measure():
    assert spice.values("tc1 = 1e-9\ntc1 = failed\n") == {}


@pytest.mark.parametrize("line", ["Error: measure tb0 out of interval", "doAnalyses: TRAN:  Timestep too small",
                                  "ngspice: simulation(s) aborted", "Unable to open input file x.sp"])
def test_check_log_refuses_an_error(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: deck\n{line}\n")


def test_check_log_refuses_an_exit_code():
    with pytest.raises(spice.SimulationError):
        spice.check_log("all fine\n", returncode=1)


def test_check_log_passes_a_clean_run():
    spice.check_log("Circuit: deck\nta0 = 1e-9\n")


def test_context_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.context()


def test_context_needs_its_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.context()
