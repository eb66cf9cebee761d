import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import dc_columns, filter_columns, write, write_dc  # noqa: E402
from test_wakeup import FINAL, READY, RELEASE, exponential, settled_columns, wake_columns, write_runs  # noqa: E402
from waveforms import VDD, held_output, time_axis  # noqa: E402

EXTRACTED_CELLS = "* The cells of bench BENCH\n* biquad1, extracted by the project\n* biquad1\n.subckt biquad1\n"
SCHEMATIC_CELLS = "* The cells of bench BENCH\n* biquad1\n.subckt biquad1\n"


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True
    )


def garble(path, line=2000):
    lines = path.read_text().splitlines()
    fields = lines[line - 1].split()
    lines[line - 1] = " ".join(fields[:3] + ["0.9x"] + fields[4:])
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# THD spectrum

TONE = 125e3


def tone_columns(lines, stop=19e-6):
    """A held output with the given lines (frequency: amplitude) and the supplies that the thd post reads."""
    time = time_axis(stop)

    def held(when):
        return sum(amplitude * np.cos(2 * math.pi * frequency * when + 0.3) for frequency, amplitude in lines.items())

    columns = filter_columns(time, np.zeros_like(time), held_output(time, held, lambda value, when: value))
    columns.update(vdda=np.full_like(time, VDD), idda=np.full_like(time, -2e-3),
                   vddd=np.full_like(time, VDD), iddd=np.full_like(time, -1e-4))
    return columns


def thd_run(folder, lines, cells=EXTRACTED_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "thd.dat", tone_columns(lines))
    (folder / "cells.spice").write_text(cells)


def level_at(spectrum, frequency):
    index = np.argmin(np.abs(spectrum["frequency"] - frequency))
    assert spectrum["frequency"][index] == pytest.approx(frequency)
    return spectrum["level"][index]


def test_second_tone_at_its_dbc(tmp_path):
    thd_run(tmp_path, {TONE: 0.6, 3 * TONE: 0.6 * 10 ** (-72 / 20)})
    spectrum = datasheet_plots.thd_spectrum(tmp_path)

    # 160 samples at 10 MHz: bins of 62.5 kHz up to 5 MHz
    assert spectrum["frequency"][0] == pytest.approx(62.5e3)
    assert spectrum["frequency"][-1] == pytest.approx(5e6)
    assert level_at(spectrum, TONE) == pytest.approx(0, abs=1e-9)
    assert level_at(spectrum, 3 * TONE) == pytest.approx(-72, abs=1e-6)
    assert spectrum["thd_dbc"] == pytest.approx(-72, abs=1e-6)
    assert np.max(spectrum["level"][~spectrum["harmonic"]]) < -150


def test_tone_between_harmonics_is_shown_and_not_counted(tmp_path):
    thd_run(tmp_path, {TONE: 0.6, 2 * TONE: 0.6e-4, 1.5 * TONE: 0.6e-3})
    spectrum = datasheet_plots.thd_spectrum(tmp_path)
    assert level_at(spectrum, 1.5 * TONE) == pytest.approx(-60, abs=1e-6)
    assert not spectrum["harmonic"][np.argmin(np.abs(spectrum["frequency"] - 1.5 * TONE))]
    assert spectrum["thd_dbc"] == pytest.approx(-80, abs=1e-6)


def test_thd_record_missing(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    with pytest.raises(MeasureError, match="thd.dat"):
        datasheet_plots.thd_spectrum(tmp_path)


# wake-up

def wakeup_run(folder, wake=None, settled=None, cells=EXTRACTED_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    write_runs(folder, wake or wake_columns(exponential(FINAL, READY)), settled or settled_columns(FINAL))
    (folder / "cells.spice").write_text(cells)


def test_wakeup_curve_marks(tmp_path):
    wakeup_run(tmp_path)
    curve = datasheet_plots.wakeup_curve(tmp_path)
    assert curve["ready"] == pytest.approx(READY - RELEASE, abs=1e-10)
    assert curve["final"] == pytest.approx(FINAL, abs=1e-6)
    assert curve["band"] == pytest.approx(0.01 * FINAL, abs=1e-8)
    # as test_wakeup.test_known_value: within 1% at the clock fall at 6.4505 us
    assert curve["wake"] == pytest.approx(6.4505e-6 - RELEASE, abs=1e-12)
    assert curve["time"][0] == pytest.approx(-RELEASE)

    # the held output at every clock fall after the release, 50.5 ns past each rising edge
    assert curve["falls"][0] == pytest.approx(0.6505e-6 - RELEASE, abs=1e-12)
    assert np.diff(curve["falls"]) == pytest.approx(1e-7, abs=1e-12)
    assert curve["sampled"][curve["falls"] < READY - RELEASE] == pytest.approx(0, abs=1e-12)
    assert curve["sampled"][-1] == pytest.approx(FINAL, abs=1e-5)


def test_wakeup_settled_run_missing(tmp_path):
    wakeup_run(tmp_path)
    (tmp_path / "settled.dat").unlink()
    with pytest.raises(MeasureError, match="settled.dat"):
        datasheet_plots.wakeup_curve(tmp_path)


# mismatch run folders

def write_table(run, offsets_mv, gains):
    """values.csv as signoff leaves it: each sampled row's mean minus and plus 3 sigma."""
    rows = ["row,where,value,unit,netlist"]
    columns = (("dc_gain_mismatch", 20 * np.log10(gains), "dB"), ("offset", np.array(offsets_mv), "mV"))
    for name, values, unit in columns:
        mean, sigma = values.mean(), values.std(ddof=1)
        for value in (mean - 3 * sigma, mean + 3 * sigma):
            rows.append(f'{name},"tt, 3sigma of {len(values)} samples",{float(value)!r},{unit},schematic')
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def mismatch_run(run, offsets_mv, gains, cells=EXTRACTED_CELLS, table=True):
    folder = run / "spec" / "dc"
    for number, (offset, gain) in enumerate(zip(offsets_mv, gains), start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        level = 0.5 * gain
        write_dc(sample, dc_columns(0.5, level + offset / 1000), dc_columns(-0.5, -level + offset / 1000))
        (sample / "post.log").write_text(
            f"gain_db = {20 * math.log10(gain):.6g}\noffset_mv = {offset:.6g}\ndc_drift_pct = 0\n"
        )
        (sample / "cells.spice").write_text(cells)
    if table:
        write_table(run, offsets_mv, gains)


OFFSETS = [1.0, 2.0, 3.0, 6.0]
GAINS = [0.999, 0.998, 1.0, 0.997]


def test_mismatch_figures_and_spread(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    samples = datasheet_plots.mismatch_samples(tmp_path, "tt")
    assert samples["offset_mv"] == pytest.approx(OFFSETS, abs=1e-6)
    assert samples["gain_db"] == pytest.approx(20 * np.log10(GAINS), abs=1e-6)
    assert samples["netlist"] == "biquad1 extracted"
    # mean 3 mV, sigma sqrt(14/3) mV with n - 1, as signoff takes it
    mean, sigma = datasheet_plots.spread(samples["offset_mv"])
    assert mean == pytest.approx(3.0, abs=1e-6)
    assert sigma == pytest.approx(math.sqrt(14 / 3), abs=1e-6)


def test_mismatch_sample_missing(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    for path in (tmp_path / "spec" / "dc" / "tt_sample_2").iterdir():
        path.unlink()
    (tmp_path / "spec" / "dc" / "tt_sample_2").rmdir()
    with pytest.raises(MeasureError, match="not numbered 1 to 3"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


def test_mismatch_record_garbled(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    garble(tmp_path / "spec" / "dc" / "tt_sample_3" / "dc_neg.dat")
    with pytest.raises(MeasureError, match="tt_sample_3.*:2000:"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


def test_mismatch_post_log_disagrees(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    (tmp_path / "spec" / "dc" / "tt_sample_1" / "post.log").write_text("gain_db = -0.00869\noffset_mv = 1.5\n")
    with pytest.raises(MeasureError, match="offset_mv"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


def test_mismatch_table_of_another_run(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    write_table(tmp_path, [1.0, 2.0, 3.0, 7.0], GAINS)
    with pytest.raises(MeasureError, match="values.csv: offset"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


def test_mismatch_run_without_table(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS, table=False)
    with pytest.raises(MeasureError, match="values.csv"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


def test_mismatch_netlists_differ(tmp_path):
    mismatch_run(tmp_path, OFFSETS, GAINS)
    (tmp_path / "spec" / "dc" / "tt_sample_4" / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(MeasureError, match="different netlists"):
        datasheet_plots.mismatch_samples(tmp_path, "tt")


# the script as run

def test_script_draws_each_plot(tmp_path):
    run, mismatch, out = tmp_path / "run", tmp_path / "mismatch", tmp_path / "out"
    wakeup_run(run / "spec" / "wakeup" / "tt")
    thd_run(run / "spec" / "thd" / "tt", {TONE: 0.6, 2 * TONE: 0.6e-4}, cells=SCHEMATIC_CELLS)
    mismatch_run(mismatch, OFFSETS, GAINS)
    result = run_script("--run", run, "--mismatch", mismatch, "--out", out)
    assert result.returncode == 0, result.stderr
    assert f"schematic, tt, run {run}" in result.stdout
    assert f"biquad1 extracted, 4 samples at tt, run {mismatch}" in result.stdout
    for name in ("wakeup.png", "thd_spectrum.png", "mismatch_histograms.png"):
        assert png_size(out / name) == (640, 400)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_script_writes_nothing_from_a_bad_record(tmp_path, damage):
    run, out = tmp_path / "run", tmp_path / "out"
    thd_run(run / "spec" / "thd" / "tt", {TONE: 0.6, 2 * TONE: 0.6e-4})
    wakeup_run(run / "spec" / "wakeup" / "tt")
    record = run / "spec" / "wakeup" / "tt" / "wakeup.dat"
    if damage == "missing":
        record.unlink()
    else:
        garble(record)
    result = run_script("wakeup", "thd", "--run", run, "--out", out)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "wakeup.dat" in result.stderr and ("2000" in result.stderr) == (damage == "garbled")
    assert not out.exists()


def test_script_fails_without_the_run(tmp_path):
    result = run_script("thd", "--run", tmp_path / "none", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "holds no thd run at tt" in result.stderr
    assert not (tmp_path / "out").exists()


def test_script_fails_without_the_mismatch_run(tmp_path):
    result = run_script("mismatch", "--mismatch", tmp_path / "none", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "holds no dc run" in result.stderr
    assert not (tmp_path / "out").exists()
