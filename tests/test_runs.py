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
