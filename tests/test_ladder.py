import numpy as np
import pytest

from cupril import electrode, ladder


@pytest.mark.parametrize("q", [0.5e-9, 2.5e-9])
def test_ladder_matches_the_element_at_three_frequencies(q):
    fitted = ladder.fit(q, 0.9)
    for frequency in (1.0, 1e3, 1e5):
        want = ladder.cpe_impedance(q, 0.9, frequency)
        got = fitted.impedance(frequency)
        assert abs(got) == pytest.approx(abs(want), rel=0.01)
        assert np.degrees(np.angle(got)) == pytest.approx(-81.0, abs=0.5)


def test_known_magnitude_at_one_kilohertz():
    # 1 / (0.5 nF * (2 pi 1 kHz)^0.9) is 763 kohm
    fitted = ladder.fit(0.5e-9, 0.9)
    expected = 1 / (0.5e-9 * (2 * np.pi * 1e3) ** 0.9)
    assert abs(fitted.impedance(1e3)) == pytest.approx(expected, rel=0.01)
    assert abs(fitted.impedance(1e3)) == pytest.approx(7.63e5, rel=0.02)


def test_alpha_and_q_are_not_swapped():
    near_capacitor = ladder.fit(0.5e-9, 0.99)
    assert np.degrees(np.angle(near_capacitor.impedance(1e3))) == pytest.approx(-89.1, abs=0.5)
    larger = ladder.fit(1e-9, 0.9)
    smaller = ladder.fit(0.5e-9, 0.9)
    assert abs(smaller.impedance(1e3)) / abs(larger.impedance(1e3)) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("q,alpha,low,high", [(0, 0.9, 0.1, 1e6), (1e-9, 1.2, 0.1, 1e6), (1e-9, 0.9, 1e6, 0.1)])
def test_bad_element_is_refused(q, alpha, low, high):
    with pytest.raises(ValueError):
        ladder.fit(q, alpha, low, high)


def test_committed_electrode_matches_its_generator():
    assert electrode.TARGET.read_text() == electrode.text()
