import numpy as np
import pytest

from measure.data import MeasureError
from measure.spectrum import analyse, fold


def tones(count, components):
    """Samples of cosines given as bin: (amplitude, phase)."""
    index = np.arange(count)
    return sum(amplitude * np.cos(2 * np.pi * target * index / count + phase)
               for target, (amplitude, phase) in components.items())


def test_fold():
    assert [fold(value, 32) for value in (5, 10, 27, 32, 35, 325)] == [5, 10, 5, 0, 3, 5]


def test_undersampled_fundamental_and_harmonic():
    # 325 cycles in 32 samples alias to bin 5, the third harmonic to bin 15
    samples = tones(32, {5: (0.25, 0.1), 15: (0.25e-3, 1.0), 9: (0.25e-4, 0.0)})
    result = analyse(samples, 1.015625e9, 100e6)
    assert result.fundamental_bin == 5
    assert result.amplitude == pytest.approx(0.25)
    assert result.thd_dbc == pytest.approx(-60.0, abs=1e-6)
    # the tone at bin 9 is no harmonic but is noise to SINAD
    assert result.sinad_db == pytest.approx(-10 * np.log10(1e-6 + 1e-8), abs=1e-6)


def test_two_harmonics_on_one_bin_count_once():
    # 3 cycles in 16 samples put the 7th and the 9th harmonic on bin 5
    samples = tones(16, {3: (1.0, 0.0), 5: (0.01, 0.4)})
    result = analyse(samples, 3e6, 16e6)
    assert result.thd_dbc == pytest.approx(-40.0, abs=1e-6)
    assert [order for order, _, _ in result.harmonics].count(7) == 1
    assert 9 not in [order for order, _, _ in result.harmonics]


def test_harmonics_on_dc_or_fundamental_are_left_out():
    # 4 cycles in 16 samples: H3 and H5 fall on the fundamental, H4 and H8 on DC
    samples = tones(16, {4: (1.0, 0.0), 0: (0.1, 0.0), 8: (1e-3, 0.0)})
    result = analyse(samples, 4e6, 16e6)
    assert dict(result.skipped) == {3: 4, 4: 0, 5: 4, 7: 4, 8: 0, 9: 4}
    assert result.thd_dbc == pytest.approx(10 * np.log10(1e-6 / 0.5), abs=1e-6)


@pytest.mark.parametrize("fin, message", [(3.1e6, "not coherent"), (8e6, "DC or Nyquist")])
def test_unusable_records(fin, message):
    with pytest.raises(MeasureError, match=message):
        analyse(tones(16, {3: (1.0, 0.0)}), fin, 16e6)
