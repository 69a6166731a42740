# ==========================================================================
# test_model_runs.py : known answers for the model's long records
# ==========================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import runs  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
LENGTH = 4096
BIN = 101


def record(second_db, third_db, noise=0.0):
    n = np.arange(LENGTH)
    phase = 2 * np.pi * BIN * n / LENGTH
    rng = np.random.default_rng(1)
    return (np.sin(phase) + 10 ** (second_db / 20) * np.sin(2 * phase)
            + 10 ** (third_db / 20) * np.sin(3 * phase)
            + noise * rng.normal(size=LENGTH))


def test_distortion_known():
    figures = runs.spectrum_figures(record(-80.0, -90.0, 1e-7), BIN)
    expected = 10 * math.log10(10 ** -8 + 10 ** -9)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("second, third", [(-80.0, -95.0), (-95.0, -80.0)])
def test_largest_spur_either_order(second, third):
    assert runs.spectrum_figures(record(second, third, 1e-7), BIN)["sfdr_db"] == \
        pytest.approx(80.0, abs=0.05)


def test_noise_floor():
    # white noise of 1e-3 rms against a 1/sqrt(2) rms sine: 57 dB
    figures = runs.spectrum_figures(record(-200.0, -200.0, noise=1e-3), BIN)
    assert figures["snr_db"] == pytest.approx(57.0, abs=0.3)


def test_signal_bin_beyond_record_fails():
    with pytest.raises(runs.RunError):
        runs.spectrum_figures(record(-80.0, -90.0, 1e-7), LENGTH)


def test_no_signal_fails():
    with pytest.raises(runs.RunError):
        runs.spectrum_figures(np.zeros(LENGTH), BIN)


def test_card_values():
    values = runs.card_values(CASES / "card_good.spice")
    assert values == {"a0": 1e6, "vos": -2e-05}


@pytest.mark.parametrize("name", ["card_empty.spice", "no_such_card.spice"])
def test_bad_card_fails(name):
    with pytest.raises((runs.RunError, OSError)):
        runs.card_values(CASES / name)
