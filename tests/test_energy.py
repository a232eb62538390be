import numpy as np
import pytest

from handrail.energy import delivered_power, energy, energy_per_bit_pj


def test_constant_draw():
    t = np.linspace(0, 1e-9, 11)
    drawn = np.full(t.size, -8.75e-3)
    assert energy(t, delivered_power(0.7, drawn), 0, 1e-9) == pytest.approx(6.125e-12, rel=1e-12)
    assert energy(t, delivered_power(0.7, -drawn), 0, 1e-9) == pytest.approx(-6.125e-12, rel=1e-12)


def test_window_between_samples():
    t = np.array([0, 1, 2, 3]) * 1e-9
    p = np.array([0, 2, 2, 0]) * 1e-3
    assert energy(t, p, 0.5e-9, 2.5e-9) == pytest.approx(3.5e-12, rel=1e-12)
    assert energy(t, p, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-12, rel=1e-12)


def test_energy_per_bit():
    assert energy_per_bit_pj(6.125e-12, 4) == pytest.approx(1.53125, rel=1e-12)


def test_garbled_input_raises():
    t = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(ValueError):
        energy_per_bit_pj(6.125e-12, 0)
    with pytest.raises(ValueError):
        energy_per_bit_pj(np.nan, 4)
    with pytest.raises(ValueError, match="window"):
        energy(t, [1, 1, 1], -0.1e-9, 1e-9)
    with pytest.raises(ValueError, match="window"):
        energy(t, [1, 1, 1], 1e-9, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        energy(t, [1, np.nan, 1], 0, 1e-9)
    with pytest.raises(ValueError):
        energy(t, [1, 1], 0, 1e-9)
