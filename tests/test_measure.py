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

import dc  # noqa: E402
import measure  # noqa: E402
import response  # noqa: E402
import startup  # noqa: E402
import thd  # noqa: E402
import wakeup  # noqa: E402

VDD = 1.8
CM = 0.9
PERIOD = 100e-9
STEP = 0.5e-9
FIRST_FALL = 50.5e-9


# synthetic waveforms

def time_axis(stop, step=STEP):
    return np.arange(0, stop + step / 2, step)


def clock(time):
    """pulse(0 vdd 0 1n 1n 49n 100n): rises through half swing at 0.5 ns, falls at 50.5 ns."""
    phase = np.mod(time, PERIOD)
    return VDD * np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, 1, 1, 0, 0])


def fall_times(stop):
    return np.arange(FIRST_FALL, stop, PERIOD)


def held_output(time, held, transfer=lambda value, when: 0.5 * value):
    """An integrator output that holds while clk is high and moves while it is low.

    Cycle n holds held(t_fall) from 2 ns after the rising edge to 2 ns after the falling
    edge, then moves to transfer(value, t_fall) for the rest of the low phase, so the
    rising edge sees a different value from the falling edge.
    """
    cycles = np.arange(int(time[-1] / PERIOD) + 2)
    falls = cycles * PERIOD + FIRST_FALL
    holding = held(falls)
    moving = transfer(holding, falls)
    points = np.column_stack(
        [cycles * PERIOD + 2.5e-9, falls + 2e-9, falls + 6e-9, (cycles + 1) * PERIOD + 1.5e-9]
    ).ravel()
    values = np.column_stack([holding, holding, moving, moving]).ravel()
    return np.interp(time, points, values)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def split(differential, common=CM):
    return common + differential / 2, common - differential / 2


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


def dc_columns(source, level, drift=0.0):
    time = time_axis(DC_STOP)

    def held(when):
        return level * (1 - drift * (DC_LAST_FALL - when) / (10 * PERIOD))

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


def test_dc_rising_edge_gives_another_gain(tmp_path):
    pos, neg = dc_columns(0.5, 0.49), dc_columns(-0.5, -0.49)
    write_dc(tmp_path, invert_clock(pos), invert_clock(neg))
    assert dc.measure(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(0.49), abs=1e-3)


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


def test_dc_too_few_samples(tmp_path):
    short = {name: column[time_axis(DC_STOP) < 1e-6] for name, column in dc_columns(0.5, 0.5).items()}
    write_dc(tmp_path, short, dc_columns(-0.5, -0.5))
    fails(dc, tmp_path)


# response

TONE = 500e3


def response_columns(gain, stop=8e-6):
    time = time_axis(stop)
    source = 0.6 * np.cos(2 * math.pi * TONE * time + 0.3)

    def held(when):
        settled = gain * 0.6 * np.cos(2 * math.pi * TONE * when + 0.3 - 1.1) + 0.01
        return settled + np.where(when < 2e-6, 0.3, 0)  # start-up error before the record

    return filter_columns(time, source, held_output(time, held))


def test_response_known_gain(tmp_path):
    write(tmp_path / "response.dat", response_columns(0.7))
    assert response.measure(tmp_path)["gain_500k_db"] == pytest.approx(20 * math.log10(0.7), abs=1e-6)


def test_response_rising_edge_gives_another_gain(tmp_path):
    write(tmp_path / "response.dat", invert_clock(response_columns(0.7)))
    assert abs(response.measure(tmp_path)["gain_500k_db"] - 20 * math.log10(0.7)) > 3


def test_response_too_short_for_a_period(tmp_path):
    write(tmp_path / "response.dat", response_columns(0.7, stop=3.5e-6))
    fails(response, tmp_path)


# thd

THD_TONE = 125e3
HARMONICS = {1: 0.6, 2: 6e-4, 3: 3e-4, 4: 1.5e-4}


def thd_columns(stop=23e-6, transfer=lambda value, when: value + 0.2 * value**2):
    time = time_axis(stop)
    source = 0.6 * np.sin(2 * math.pi * THD_TONE * time)

    def held(when):
        phase = 2 * math.pi * THD_TONE * when
        tone = sum(amplitude * np.cos(order * phase + 0.2 * order) for order, amplitude in HARMONICS.items())
        spurious = 1e-3 * np.cos(2.5 * phase)  # between harmonics, not counted
        return tone + spurious + 0.02 + np.where(when < 7e-6, 0.2, 0)

    return filter_columns(time, source, held_output(time, held, transfer))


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
    write(tmp_path / "thd.dat", thd_columns(stop=21e-6))
    fails(thd, tmp_path)


def test_thd_output_stuck_at_rail(tmp_path):
    columns = thd_columns()
    columns["voutp"] = np.full_like(columns["time"], VDD)
    columns["voutn"] = np.zeros_like(columns["time"])
    write(tmp_path / "thd.dat", columns)
    fails(thd, tmp_path)


# wakeup

WAKE_STOP = 13e-6
RELEASE = 0.5005e-6  # pd falls from 0.5 us over 1 ns


def wakeup_columns(ready_at, start_at, final=0.4975, tau=0.8e-6, transfer=lambda value, when: 0.5 * value):
    time = time_axis(WAKE_STOP)

    def held(when):
        return np.where(when > start_at, final * (1 - np.exp(-(when - start_at) / tau)), 0.0)

    voutp, voutn = split(held_output(time, held, transfer))
    ready = VDD * np.clip((time - ready_at) / 1e-9 + 0.5, 0, 1)
    return {
        "time": time,
        "clk": clock(time),
        "pd": VDD * np.clip((0.501e-6 - time) / 1e-9, 0, 1),
        "voutp": voutp,
        "voutn": voutn,
        "rst": VDD - ready,
        "ready": ready,
    }


def expected_wake(ready_at, start_at, tau=0.8e-6):
    settled = start_at + tau * math.log(100)
    entered = FIRST_FALL + math.ceil((settled - FIRST_FALL) / PERIOD) * PERIOD
    return (max(entered, ready_at) - RELEASE) * 1e6


@pytest.mark.parametrize("ready_at, start_at", [(2.7006e-6, 2.7006e-6), (10.0006e-6, 1.0e-6)])
def test_wakeup_is_the_later_of_settling_and_ready(tmp_path, ready_at, start_at):
    write(tmp_path / "wakeup.dat", wakeup_columns(ready_at, start_at))
    assert wakeup.measure(tmp_path)["wake_us"] == pytest.approx(expected_wake(ready_at, start_at), abs=1e-6)


def test_wakeup_known_value(tmp_path):
    write(tmp_path / "wakeup.dat", wakeup_columns(2.7006e-6, 2.7006e-6))
    # settles 0.8 us * ln 100 = 3.684 us after ready, at the next clock fall (6.4505 us)
    assert wakeup.measure(tmp_path)["wake_us"] == pytest.approx(6.4505 - 0.5005, abs=1e-6)


def test_wakeup_rising_edge_gives_no_figure(tmp_path):
    write(tmp_path / "wakeup.dat", invert_clock(wakeup_columns(2.7006e-6, 2.7006e-6)))
    fails(wakeup, tmp_path)


def test_wakeup_swapped_outputs(tmp_path):
    write(tmp_path / "wakeup.dat", swap_outputs(wakeup_columns(2.7006e-6, 2.7006e-6)))
    fails(wakeup, tmp_path)


def test_wakeup_output_at_rail(tmp_path):
    columns = wakeup_columns(2.7006e-6, 2.7006e-6)
    columns["voutp"] = np.full_like(columns["time"], VDD)
    columns["voutn"] = np.zeros_like(columns["time"])
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


def test_wakeup_ready_never_rises(tmp_path):
    columns = wakeup_columns(2.7006e-6, 2.7006e-6)
    columns["ready"] = np.zeros_like(columns["time"])
    columns["rst"] = np.full_like(columns["time"], VDD)
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


def test_wakeup_ready_falls_again(tmp_path):
    columns = wakeup_columns(2.7006e-6, 2.7006e-6)
    columns["ready"] = np.where(columns["time"] > 8e-6, 0.0, columns["ready"])
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


def test_wakeup_held_in_reset(tmp_path):
    columns = wakeup_columns(2.7006e-6, 2.7006e-6, final=0.0)
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


def test_wakeup_rst_still_high(tmp_path):
    columns = wakeup_columns(2.7006e-6, 2.7006e-6)
    columns["rst"] = np.full_like(columns["time"], VDD)
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


def test_wakeup_gain_window(tmp_path):
    # 0.5 V -0.2 dB lies outside the +-0.15 dB window
    write(tmp_path / "wakeup.dat", wakeup_columns(2.7006e-6, 2.7006e-6, final=0.5 * 10 ** (-0.2 / 20)))
    fails(wakeup, tmp_path)


def test_wakeup_still_moving_at_the_end(tmp_path):
    # A 12 mV step three samples before the end. The mean of the last five is in the gain
    # window, but the two samples before the step are more than 1% away from it.
    columns = wakeup_columns(2.7006e-6, 2.7006e-6, final=0.495)
    columns["voutp"] = columns["voutp"] + np.where(columns["time"] > 12.7e-6, 0.012, 0)
    write(tmp_path / "wakeup.dat", columns)
    fails(wakeup, tmp_path)


# startup

START_STOP = 3e-6
PDR_FALL = 0.2005e-6
RAMP_END = 1e-6


def startup_columns(tau_release, tau_ramp, current_release=48e-6, current_ramp=52e-6, current_forced=50e-6):
    time = time_axis(START_STOP, 1e-9)
    after_release = np.clip(time - PDR_FALL, 0, None)
    after_ramp = np.clip(time - RAMP_END, 0, None)
    return {
        "time": time,
        "pdr": VDD * np.clip((0.201e-6 - time) / 1e-9, 0, 1),
        "ir": current_release * (1 - np.exp(-after_release / tau_release)),
        "vs": VDD * np.clip(time / RAMP_END, 0, 1),
        "is": current_ramp * (1 - np.exp(-after_ramp / tau_ramp)),
        "if": current_forced * (1 - np.exp(-time / 20e-9)),
    }


def settling(tau, span):
    """Time for 1 - exp(-t/tau) to stay within 1% of its value at the end of span."""
    return -tau * math.log(0.01 + 0.99 * math.exp(-span / tau))


@pytest.mark.parametrize("tau_release, tau_ramp", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_startup_is_the_worse_case(tmp_path, tau_release, tau_ramp):
    write(tmp_path / "startup.dat", startup_columns(tau_release, tau_ramp))
    release = settling(tau_release, START_STOP - PDR_FALL)
    ramp = (RAMP_END - 0.999 * RAMP_END) + settling(tau_ramp, START_STOP - RAMP_END)
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(max(release, ramp) * 1e6, abs=1e-3)


def test_startup_known_value(tmp_path):
    write(tmp_path / "startup.dat", startup_columns(0.2e-6, 0.1e-6))
    # 0.2 us * ln 100 = 0.921 us
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(0.921, abs=2e-3)


def test_startup_bias_never_starts(tmp_path):
    write(tmp_path / "startup.dat", startup_columns(0.1e-6, 0.1e-6, current_release=1e-9))
    fails(startup, tmp_path)


def test_startup_forced_start_dead(tmp_path):
    write(tmp_path / "startup.dat", startup_columns(0.1e-6, 0.1e-6, 0.5e-6, 0.5e-6, 0.5e-6))
    fails(startup, tmp_path)


def test_startup_ramp_case_low(tmp_path):
    write(tmp_path / "startup.dat", startup_columns(0.1e-6, 0.1e-6, current_ramp=35e-6))
    fails(startup, tmp_path)


def test_startup_negative_currents(tmp_path):
    columns = startup_columns(0.1e-6, 0.1e-6)
    for name in ("ir", "is", "if"):
        columns[name] = -columns[name]
    write(tmp_path / "startup.dat", columns)
    fails(startup, tmp_path)


# files, as the scripts are run

SCRIPTS = {
    "dc.py": ("dc_pos.dat", "dc_neg.dat"),
    "response.py": ("response.dat",),
    "thd.py": ("thd.dat",),
    "wakeup.py": ("wakeup.dat",),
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
