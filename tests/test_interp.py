"""The NLDM look-up, off the grid in both axes and in the last interval, on tables
whose corners all differ."""
import numpy as np
import pytest

from elasticdelay.calc.interp import bilinear

I1 = np.array([0.01, 0.03, 0.1, 0.4, 1.5])
I2 = np.array([0.0005, 0.002, 0.01, 0.05, 0.17])


def f_bilinear(x, y):
    # a bilinear function: its table look-up must be exact anywhere inside
    return 0.013 + 0.71 * x + 4.9 * y + 3.3 * x * y


def table(fn):
    return np.array([[fn(a, b) for b in I2] for a in I1])


def test_corners_all_differ():
    t = table(f_bilinear)
    assert len(np.unique(t)) == t.size


@pytest.mark.parametrize("x,y", [
    (0.02, 0.001),        # off grid in both axes, first interval
    (0.25, 0.03),         # inner intervals
    (1.2, 0.11),          # last interval of both axes
    (0.05, 0.16),         # last interval of axis 2 only
    (1.49, 0.0006),       # last interval of axis 1 only
])
def test_exact_on_a_bilinear_function(x, y):
    assert bilinear(I1, I2, table(f_bilinear), x, y) == pytest.approx(f_bilinear(x, y), rel=1e-12)


def test_on_grid_points_return_the_table_value():
    t = table(lambda a, b: np.sin(7 * a) + b * b * 50 + a * b)
    for i, a in enumerate(I1):
        for j, b in enumerate(I2):
            assert bilinear(I1, I2, t, a, b) == pytest.approx(t[i, j], rel=1e-12, abs=1e-15)


def test_hand_computed_cell_of_a_curved_table():
    # a non-bilinear table: the look-up in the last cell, written out step by step
    t = table(lambda a, b: a * a + 10 * b * b + a * b * 3)
    x, y = 1.0, 0.1
    fx = (x - I1[3]) / (I1[4] - I1[3])
    fy = (y - I2[3]) / (I2[4] - I2[3])
    v00, v10, v01, v11 = t[3, 3], t[4, 3], t[3, 4], t[4, 4]
    want = v00 * (1 - fx) * (1 - fy) + v10 * fx * (1 - fy) + v01 * (1 - fx) * fy + v11 * fx * fy
    assert bilinear(I1, I2, t, x, y) == pytest.approx(want, rel=1e-12)
    # and the axes are not swapped: the same call on the transposed table differs
    assert abs(bilinear(I2, I1, t.T, y, x) - want) < 1e-12
    assert abs(bilinear(I1, I2, t, x, y) - bilinear(I1, I2, t, y, x)) > 1e-3


def test_extrapolation_is_linear_from_the_end_interval():
    t = table(f_bilinear)
    assert bilinear(I1, I2, t, 2.0, 0.3) == pytest.approx(f_bilinear(2.0, 0.3), rel=1e-12)
    assert bilinear(I1, I2, t, 0.001, 0.0001) == pytest.approx(f_bilinear(0.001, 0.0001), rel=1e-12)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        bilinear(I1, I2, table(f_bilinear)[:, :-1], 0.1, 0.01)
    with pytest.raises(ValueError):
        bilinear(I1[::-1], I2, table(f_bilinear), 0.1, 0.01)
    with pytest.raises(ValueError):
        bilinear(I1[:1], I2, table(f_bilinear)[:1], 0.1, 0.01)
