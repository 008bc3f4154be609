import pytest

from measure import MeasurementError
from measure.runs import farthest, figures_of, one_figure, spread


def test_figures_of_a_log():
    text = "Circuit: x\nop_x_minus_ref_mv = -1.86\n  gain_v_per_pc = 0.82\nrow inl, met: 1 = 2\nop_x_minus_ref_mv = 3e-1\n"
    figures = figures_of(text)
    assert figures == {"op_x_minus_ref_mv": [-1.86, 0.3], "gain_v_per_pc": [0.82]}


@pytest.mark.parametrize("line", ["gain_v_per_pc = 0.8x", "gain_v_per_pc = nan", "enc_e = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(MeasurementError, match="post.log"):
        figures_of(f"a = 1\n{line}\n", "post.log")


def test_one_figure():
    assert one_figure({"a": [2.0]}, "a") == 2.0
    with pytest.raises(MeasurementError, match="no b"):
        one_figure({"a": [2.0]}, "b")
    with pytest.raises(MeasurementError, match="2 times"):
        one_figure({"a": [2.0, 3.0]}, "a")


def test_spread_known_answer():
    result = spread([1.0, 2.0, 3.0, 6.0])
    assert (result.count, result.mean, result.least, result.greatest) == (4, 3.0, 1.0, 6.0)
    # sample standard deviation: squares 4, 1, 0, 9 over three
    assert result.sigma == pytest.approx((14 / 3) ** 0.5, rel=1e-12)
    assert spread([2.0, 4.0, 6.0, 12.0]).sigma == pytest.approx(2 * result.sigma, rel=1e-12)


@pytest.mark.parametrize("values", [[0.1, 0.5, 0.2], [0.5, 0.2, 0.1], [0.2, 0.1, 0.5]])
def test_spread_finds_the_extremes_in_any_order(values):
    result = spread(values)
    assert (result.least, result.greatest) == (0.1, 0.5)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["a", "b"]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(MeasurementError):
        spread(values)


@pytest.mark.parametrize("values, expected", [
    ([0.80, 0.86, 0.87], 0.80),
    ([0.87, 0.86, 0.80], 0.80),
    ([0.84, 0.95, 0.80], 0.95),
    ([0.80, 0.95, 0.84], 0.95),
])
def test_farthest_from_the_centre_in_either_order(values, expected):
    assert farthest(values, 0.85) == expected


def test_farthest_refuses_bad_input():
    with pytest.raises(MeasurementError):
        farthest([], 0.85)
    with pytest.raises(MeasurementError):
        farthest([0.8, float("nan")], 0.85)
