import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(POST))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dc  # noqa: E402
import measure  # noqa: E402
from waveforms import CM, FIRST_FALL, PERIOD, STEP, VDD, clock, held_output, split, time_axis  # noqa: E402
import response  # noqa: E402
import thd  # noqa: E402



# synthetic waveforms

def fall_times(stop):
    return np.arange(FIRST_FALL, stop, PERIOD)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def filter_columns(time, source, output, output_common=CM + 0.03):
    vinp, vinn = split(source)
    voutp, voutn = split(output, output_common)
    return {"time": time, "clk": clock(time), "vinp": vinp, "vinn": vinn, "voutp": voutp, "voutn": voutn}


def invert_clock(columns):
    """Swap the clock's edges, so that the code's falling edge is the true rising edge."""
    return {**columns, "clk": VDD - columns["clk"]}


def swap_outputs(columns):
    return {**columns, "voutp": columns["voutn"], "voutn": columns["voutp"]}


def fails(measurement, directory):
    with pytest.raises(measure.MeasureError):
        measurement.measure(directory)


# dc

DC_STOP = 5e-6
DC_LAST_FALL = fall_times(DC_STOP)[-1]


def dc_columns(source, level, drift=0.0, start=None):
    """Output that starts at start (the deck's 98% preload by default) and settles on level."""
    time = time_axis(DC_STOP)
    start = dc.PRELOAD * level if start is None else start

    def held(when):
        settling = (start - level) * np.exp(-when / 0.15e-6)
        return level * (1 - drift * (DC_LAST_FALL - when) / (10 * PERIOD)) + settling

    return filter_columns(time, np.full_like(time, source), held_output(time, held))


def write_dc(directory, pos, neg):
    write(directory / "dc_pos.dat", pos)
    write(directory / "dc_neg.dat", neg)


def test_dc_known_gain_and_offset(tmp_path):
    gain, offset = 0.98, 0.003
    write_dc(tmp_path, dc_columns(0.5, 0.5 * gain + offset), dc_columns(-0.5, -0.5 * gain + offset))
    figures = dc.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["dc_drift_pct"] == pytest.approx(0, abs=1e-9)


def test_dc_rising_edge_gives_no_true_gain(tmp_path):
    pos, neg = dc_columns(0.5, 0.49), dc_columns(-0.5, -0.49)
    write_dc(tmp_path, invert_clock(pos), invert_clock(neg))
    try:
        gain = dc.measure(tmp_path)["gain_db"]
    except measure.MeasureError:
        return
    assert abs(gain - 20 * math.log10(0.98)) > 3


def test_dc_swapped_outputs_fail(tmp_path):
    write_dc(tmp_path, swap_outputs(dc_columns(0.5, 0.49)), swap_outputs(dc_columns(-0.5, -0.49)))
    fails(dc, tmp_path)


@pytest.mark.parametrize("drift_pos, drift_neg", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_dc_drift_is_the_worse_run(tmp_path, drift_pos, drift_neg):
    write_dc(tmp_path, dc_columns(0.5, 0.5, drift_pos), dc_columns(-0.5, -0.5, drift_neg))
    figures = dc.measure(tmp_path)
    assert figures["dc_drift_pct"] == pytest.approx(100 * 5e-4, rel=1e-6)

    # the gain uses the mean of the last ten samples of each run
    mean_pos = 0.5 * (1 - drift_pos * 0.45)
    mean_neg = -0.5 * (1 - drift_neg * 0.45)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(mean_pos - mean_neg), abs=1e-7)


def test_dc_preload_is_a_fixed_shortfall():
    assert dc.PRELOAD == pytest.approx(0.98)
    assert 20 * math.log10(dc.PRELOAD) < -0.15


@pytest.mark.parametrize("gain", [0.9828, 1.0, 1.0174])
def test_dc_working_filter_at_the_gain_limits_moves(tmp_path, gain):
    write_dc(tmp_path, dc_columns(0.5, 0.5 * gain), dc_columns(-0.5, -0.5 * gain))
    assert dc.measure(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-6)


def test_dc_output_held_at_the_preload_fails(tmp_path):
    # integrators holding their preload, as with a phase that never rises
    held = dc.PRELOAD * 0.5
    write_dc(tmp_path, dc_columns(0.5, held, start=held), dc_columns(-0.5, -held, start=-held))
    fails(dc, tmp_path)


def test_dc_held_output_case_fails(tmp_path):
    shutil.copy(CASES / "dc_held_pos.dat", tmp_path / "dc_pos.dat")
    shutil.copy(CASES / "dc_held_neg.dat", tmp_path / "dc_neg.dat")
    fails(dc, tmp_path)


def test_dc_too_few_samples(tmp_path):
    short = {name: column[time_axis(DC_STOP) < 1e-6] for name, column in dc_columns(0.5, 0.5).items()}
    write_dc(tmp_path, short, dc_columns(-0.5, -0.5))
    fails(dc, tmp_path)


# response

TONE = 500e3


def response_columns(gain, stop=9e-6):
    time = time_axis(stop)
    source = 0.6 * np.cos(2 * math.pi * TONE * time + 0.3)

    def held(when):
        settled = gain * 0.6 * np.cos(2 * math.pi * TONE * when + 0.3 - 1.1) + 0.01
        return settled + np.where(when < 5e-6, 0.3, 0)  # start-up error before the record

    return filter_columns(time, source, held_output(time, held))


def test_response_known_gain(tmp_path):
    write(tmp_path / "response.dat", response_columns(0.7))
    assert response.measure(tmp_path)["gain_500k_db"] == pytest.approx(20 * math.log10(0.7), abs=1e-6)


def test_response_rising_edge_gives_another_gain(tmp_path):
    write(tmp_path / "response.dat", invert_clock(response_columns(0.7)))
    assert abs(response.measure(tmp_path)["gain_500k_db"] - 20 * math.log10(0.7)) > 3


def test_response_too_short_for_a_period(tmp_path):
    write(tmp_path / "response.dat", response_columns(0.7, stop=6.5e-6))
    fails(response, tmp_path)


# thd

THD_TONE = 125e3
HARMONICS = {1: 0.6, 2: 6e-4, 3: 3e-4, 4: 1.5e-4}


def thd_columns(stop=19e-6, transfer=lambda value, when: value + 0.2 * value**2, analog_ma=1.5, digital_ma=0.2):
    time = time_axis(stop)
    source = 0.6 * np.sin(2 * math.pi * THD_TONE * time)

    def held(when):
        phase = 2 * math.pi * THD_TONE * when
        tone = sum(amplitude * np.cos(order * phase + 0.2 * order) for order, amplitude in HARMONICS.items())
        spurious = 1e-3 * np.cos(2.5 * phase)  # between harmonics, not counted
        return tone + spurious + 0.02 + np.where(when < 3e-6, 0.2, 0)

    columns = filter_columns(time, source, held_output(time, held, transfer))

    # supply currents as ngspice gives them (negative while a source delivers), with a start-up surge
    # before the record and clock spikes in it
    surge = np.where(time < 2.5e-6, 5e-3, 0)
    spikes = np.where(np.mod(time, PERIOD) < 2e-9, 1e-3, 0) - 2e-3 / 98 * np.where(np.mod(time, PERIOD) >= 2e-9, 1, 0)
    columns["vdda"] = np.full_like(time, VDD)
    columns["idda"] = -(analog_ma * 1e-3 + surge)
    columns["vddd"] = np.full_like(time, VDD)
    columns["iddd"] = -(digital_ma * 1e-3 + spikes)
    return columns


def expected_thd():
    harmonic_power = sum(amplitude**2 for order, amplitude in HARMONICS.items() if order > 1)
    return 10 * math.log10(harmonic_power / HARMONICS[1] ** 2)


def test_thd_known_value(tmp_path):
    write(tmp_path / "thd.dat", thd_columns())
    assert thd.measure(tmp_path)["thd_dbc"] == pytest.approx(expected_thd(), abs=1e-4)


def test_thd_rising_edge_gives_another_value(tmp_path):
    write(tmp_path / "thd.dat", invert_clock(thd_columns()))
    assert thd.measure(tmp_path)["thd_dbc"] > expected_thd() + 20


def test_thd_record_not_two_whole_periods(tmp_path):
    write(tmp_path / "thd.dat", thd_columns(stop=17e-6))
    fails(thd, tmp_path)


@pytest.mark.parametrize("analog_ma, digital_ma", [(1.5, 0.2), (0.2, 1.5)])
def test_thd_power_from_both_supplies(tmp_path, analog_ma, digital_ma):
    write(tmp_path / "thd.dat", thd_columns(analog_ma=analog_ma, digital_ma=digital_ma))
    # the clock spikes average to zero over each whole period
    assert thd.measure(tmp_path)["power_mw"] == pytest.approx(VDD * (analog_ma + digital_ma), rel=2e-3)


def test_thd_power_with_a_supply_missing(tmp_path):
    columns = thd_columns()
    del columns["iddd"]
    write(tmp_path / "thd.dat", columns)
    fails(thd, tmp_path)


def test_thd_supply_sign_swapped(tmp_path):
    columns = thd_columns()
    columns["idda"] = -columns["idda"]
    columns["iddd"] = -columns["iddd"]
    write(tmp_path / "thd.dat", columns)
    fails(thd, tmp_path)


def test_thd_output_stuck_at_rail(tmp_path):
    columns = thd_columns()
    columns["voutp"] = np.full_like(columns["time"], VDD)
    columns["voutn"] = np.zeros_like(columns["time"])
    write(tmp_path / "thd.dat", columns)
    fails(thd, tmp_path)


# files, as the scripts are run

SCRIPTS = {
    "dc.py": ("dc_pos.dat", "dc_neg.dat"),
    "response.py": ("response.dat",),
    "thd.py": ("thd.dat",),
    "startup.py": ("startup.dat",),
}


def run_script(script, directory):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, str(POST / script)], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_script_prints_figures(tmp_path):
    write_dc(tmp_path, dc_columns(0.5, 0.49), dc_columns(-0.5, -0.49))
    result = run_script("dc.py", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"gain_db", "offset_mv", "dc_drift_pct"}
    assert float(lines["gain_db"]) == pytest.approx(20 * math.log10(0.98), abs=1e-4)


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("case", [None, "missing_column.dat", "garbled.dat", "short_line.dat", "header_only.dat"])
def test_script_fails_on_bad_input(tmp_path, script, case):
    if case is not None:
        for name in SCRIPTS[script]:
            shutil.copy(CASES / case, tmp_path / name)
    result = run_script(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""


def test_script_fails_without_run_directory():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(POST / "thd.py")], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("damage", ["garble", "truncate"])
def test_script_fails_on_one_bad_line(tmp_path, damage):
    write_dc(tmp_path, dc_columns(0.5, 0.49), dc_columns(-0.5, -0.49))
    path = tmp_path / "dc_neg.dat"
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    lines[5000] = " ".join(fields[:3] + ["0.9x"] + fields[4:]) if damage == "garble" else " ".join(fields[:4])
    path.write_text("\n".join(lines) + "\n")
    result = run_script("dc.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert ":5001:" in result.stderr


def test_dc_one_file_missing(tmp_path):
    write(tmp_path / "dc_pos.dat", dc_columns(0.5, 0.49))
    result = run_script("dc.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# reader and crossings

def test_read_ngspice_layout():
    data = measure.read_data(CASES / "wrdata.dat", ("time", "clk", "voutp"))
    assert data["time"].tolist() == [0.0, 5e-10, 1e-9, 1.5e-9]
    assert data["voutp"][-1] == pytest.approx(0.93)


def test_read_rejects_non_finite(tmp_path):
    (tmp_path / "nan.dat").write_text("time clk\n0 0\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_data(tmp_path / "nan.dat", ("time", "clk"))


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, signal, 0.5, "rise").tolist() == [0.25]
    assert measure.crossings(time, signal, 0.5, "fall").tolist() == [2.75]
