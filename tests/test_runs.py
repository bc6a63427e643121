import numpy as np
import pytest

from ilcm import runs
from ilcm.measure import MeasureError

REF = np.arange(13) * 10e-9 + 2e-9


def ring(mult, error):
    return np.arange(0, 130e-9, 10e-9 / mult / (1 + error)) + 2.3e-9


@pytest.mark.parametrize("error", [0.001, -0.002])
def test_free_running_error_keeps_its_sign(error):
    assert runs.free_running_error(REF, ring(16, error), 16, 11) == pytest.approx(error, abs=2e-5)


def test_free_running_error_at_n_8_is_not_read_at_n_16():
    assert runs.free_running_error(REF, ring(8, 0.0), 16, 11) == pytest.approx(-0.5, abs=1e-3)


def test_free_running_without_enough_reference_edges_fails():
    with pytest.raises(MeasureError):
        runs.free_running_error(REF[:3], ring(16, 0.0), 16, 11)


def test_save_line_keeps_the_written_and_the_measured_vectors():
    control = "meas tran isupply avg i(vsupply) from=200n to=300n\nprint isupply\nmeas tran final0 find v(code0) at=5n"
    assert runs.save_line(("v(ref)", "v(clkout)"), control) == ".save v(ref) v(clkout) vsupply#branch v(code0)"


def test_save_line_names_a_vector_once():
    control = "meas tran locked_at when V(locked)=0.6 rise=1\nmeas tran late when v(locked)=0.6 rise=2"
    assert runs.save_line(("v(ref)", "V(REF)"), control) == ".save v(ref) v(locked)"
