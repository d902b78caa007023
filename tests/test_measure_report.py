import math

import numpy as np
import pytest

from measure import MeasureError
from measure.report import figure


@pytest.mark.parametrize(
    "value, printed",
    [
        (1234.56789, "1234.57"),
        (-37e-12, "-3.7e-11"),
        (np.float64(0.123456789), "0.123457"),
        (2, "2"),
    ],
)
def test_prints_six_significant_digits(capsys, value, printed):
    figure("phase_error_s", value)

    assert capsys.readouterr().out == f"phase_error_s = {printed}\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.float64("nan")])
def test_non_finite_value(capsys, value):
    with pytest.raises(MeasureError, match="not a finite number"):
        figure("power_w", value)

    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [None, "1.2.3", "fast"])
def test_value_that_is_not_a_number(value):
    with pytest.raises(MeasureError, match="is not a number"):
        figure("power_w", value)


@pytest.mark.parametrize("name", ["", "Power", "power w", "ac.gain", None])
def test_name_the_runner_cannot_read(name):
    with pytest.raises(MeasureError, match="figure name"):
        figure(name, 1.0)
