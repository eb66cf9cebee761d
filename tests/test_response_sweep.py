import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import response_sweep  # noqa: E402
import tone  # noqa: E402
from waveforms import CM, clock, held_output, split, time_axis  # noqa: E402


def tone_columns(frequency, gain, stop):
    time = time_axis(stop)
    source = 0.6 * np.sin(2 * math.pi * frequency * time)

    def held(when):
        settled = gain * 0.6 * np.sin(2 * math.pi * frequency * when - 0.8) + 0.01
        return settled + np.where(when < 5e-6, 0.3, 0)

    vinp, vinn = split(source)
    voutp, voutn = split(held_output(time, held), CM + 0.03)
    return {"time": time, "clk": clock(time), "vinp": vinp, "vinn": vinn, "voutp": voutp, "voutn": voutn}


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


# decks

def test_500k_deck_is_the_response_bench():
    template = response_sweep.TEMPLATE.read_text()
    assert response_sweep.deck(500e3, template) == template


@pytest.mark.parametrize("frequency, samples, stop_us", [(50e3, 200, 25), (700e3, 100, 15), (2e6, 5, 7)])
def test_record_holds_whole_periods(frequency, samples, stop_us):
    assert response_sweep.coherent_samples(frequency) == samples
    record = response_sweep.record_samples(frequency)
    assert record % samples == 0 and record >= response_sweep.LEAST_RECORD
    assert response_sweep.RECORD_START_US + record / 10 == pytest.approx(stop_us)


def test_deck_takes_the_preload_of_its_tone():
    text = response_sweep.deck(2e6, response_sweep.TEMPLATE.read_text())
    assert "sin(0.9 0.3 2meg)" in text and "sin(0.9 -0.3 2meg)" in text
    assert "v(voutp)={vdd/2 + 0.00079} v(voutn)={vdd/2 - 0.00079}" in text
    assert "vpreload preload 0 0.00158" in text


# post

@pytest.mark.parametrize("frequency, samples, stop", [(700e3, 100, 15e-6), (2e6, 5, 7e-6)])
def test_known_gain(tmp_path, frequency, samples, stop):
    write(tmp_path / "response.dat", tone_columns(frequency, 0.05, stop))
    figures = tone.measure(tmp_path, frequency, samples)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["residual_db"] < -100


def test_record_too_short(tmp_path):
    write(tmp_path / "response.dat", tone_columns(700e3, 0.05, 7e-6))
    with pytest.raises(measure.MeasureError):
        tone.measure(tmp_path, 700e3, 100)


def test_record_of_broken_periods(tmp_path):
    write(tmp_path / "response.dat", tone_columns(700e3, 0.05, 15e-6))
    with pytest.raises(measure.MeasureError, match="whole number"):
        tone.measure(tmp_path, 700e3, 14)
