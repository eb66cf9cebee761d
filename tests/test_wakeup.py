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

import measure  # noqa: E402
from waveforms import CM, FIRST_FALL, PERIOD, STEP, VDD, clock, held_output, split, time_axis  # noqa: E402
import wakeup  # noqa: E402

WAKE_STOP = 13e-6
SETTLED_STOP = 3e-6
RELEASE = 0.5675e-6  # pd falls from 0.567 us over 1 ns
FIRST_EDGE = 0.6005e-6  # the first rising clock edge after the release
READY = FIRST_EDGE + 21 * PERIOD + 0.4e-9  # 0.4 ns after the 22nd edge


# synthetic waveforms

def edge(time, at, rising):
    level = np.clip((time - at) / 1e-9 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def wake_columns(held, ready_at=READY, stop=WAKE_STOP):
    time = time_axis(stop)
    voutp, voutn = split(held_output(time, held))
    ready = edge(time, ready_at, rising=True)
    return {
        "time": time,
        "clk": clock(time),
        "pd": edge(time, RELEASE, rising=False),
        "clkg": np.where(time > RELEASE + 0.5e-9, clock(time), 0.0),
        "voutp": voutp,
        "voutn": voutn,
        "rst": VDD - ready,
        "ready": ready,
    }


def exponential(final, start, tau=0.8e-6):
    def held(when):
        return np.where(when > start, final * (1 - np.exp(-(when - start) / tau)), 0.0)

    return held


def settled_columns(final, drift=0.0):
    """The settled run: ready from the start, the output at final, moving by drift of it per microsecond."""
    time = time_axis(SETTLED_STOP)
    voutp, voutn = split(held_output(time, lambda when: final * (1 + drift * (when - SETTLED_STOP) / 1e-6)))
    return {
        "time": time,
        "clk": clock(time),
        "voutp": voutp,
        "voutn": voutn,
        "rst": np.zeros_like(time),
        "ready": np.full_like(time, VDD),
    }


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, table, fmt="%.15e", header=" ".join(names), comments="")


def write_runs(directory, wake, settled):
    write(directory / "wakeup.dat", wake)
    write(directory / "settled.dat", settled)


def wake_us(directory, wake, settled):
    write_runs(directory, wake, settled)
    return wakeup.measure(directory)["wake_us"]


def fails(directory, wake, settled):
    write_runs(directory, wake, settled)
    with pytest.raises(measure.MeasureError):
        wakeup.measure(directory)


def invert_clock(columns):
    """Swap the clock's edges, so that the code's falling edge is the true rising edge."""
    return {**columns, "clk": VDD - columns["clk"]}


def swap_outputs(columns):
    return {**columns, "voutp": columns["voutn"], "voutn": columns["voutp"]}


def next_fall(when):
    return FIRST_FALL + math.ceil((when - FIRST_FALL) / PERIOD) * PERIOD


FINAL = 0.4975


# wake-up time

def test_known_value(tmp_path):
    # settles 0.8 us * ln 100 = 3.684 us after ready (2.7009 us), at the next clock fall (6.4505 us)
    value = wake_us(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL))
    assert value == pytest.approx(6.4505 - 0.5675, abs=1e-6)


@pytest.mark.parametrize("start, tau", [(READY, 0.8e-6), (0.6e-6, 0.3e-6)])
def test_later_of_settling_and_ready(tmp_path, start, tau):
    value = wake_us(tmp_path, wake_columns(exponential(FINAL, start, tau)), settled_columns(FINAL))
    entered = next_fall(start + tau * math.log(100))
    assert value == pytest.approx((max(entered, READY) - RELEASE) * 1e6, abs=1e-6)


def test_ready_later_than_settling(tmp_path):
    value = wake_us(tmp_path, wake_columns(exponential(FINAL, 0.6e-6, 0.3e-6)), settled_columns(FINAL))
    assert value == pytest.approx((READY - RELEASE) * 1e6, abs=1e-6)


def test_band_is_around_the_settled_run(tmp_path):
    # The same wake-up run against a settled output 0.6% higher: the output must reach 0.99594 of its
    # own final value, 0.8 us * ln(246.3) = 4.409 us after ready, at the clock fall at 7.1505 us.
    wake = wake_columns(exponential(FINAL, READY))
    value = wake_us(tmp_path, wake, settled_columns(FINAL * 1.006))
    assert value == pytest.approx(7.1505 - 0.5675, abs=1e-6)


# the run's own end against the settled run

def tail(start=6.85e-6, final=0.5, share=0.03, tau=6e-6):
    """A quick rise to 97% of final after ready, then a 3% tail of 6 us time constant from start."""

    def held(when):
        early = (1 - share) * final * (1 - np.exp(-(when - READY) / 0.5e-6))
        late = final - share * final * np.exp(-(when - start) / tau)
        return np.where(when < READY, 0.0, np.where(when < start, early, late))

    return held


def test_tail_ending_short_of_the_settled_output_fails(tmp_path):
    # The run ends at 0.4944 V. Judged against its own end it reads about 8.6 us; the true output
    # (0.5 V) is within 1% only at 12.95 us, after the run ends.
    wake = wake_columns(tail())
    falls = np.arange(FIRST_FALL, WAKE_STOP, PERIOD)
    end = np.mean(tail()(falls[-5:]))
    assert end == pytest.approx(0.4944, abs=2e-4)
    fails(tmp_path, wake, settled_columns(0.5))


def test_tail_in_a_longer_run_reads_the_true_wakeup(tmp_path):
    value = wake_us(tmp_path, wake_columns(tail(), stop=20e-6), settled_columns(0.5))
    assert value == pytest.approx(13.4505 - 0.5675, abs=1e-6)
    # 0.5 - 0.015 exp(-(t - 6.85 us) / 6 us) reaches 0.495 V at 13.44 us
    assert 6.85 + 6 * math.log(3) == pytest.approx(13.44, abs=0.01)


def test_end_outside_the_band_around_the_settled_output(tmp_path):
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL * 1.011))
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL * 0.989))


# gated clock edges to ready

def test_ready_state_at_the_start(tmp_path):
    # The deck's .ic starts the sequencer ready; pd clears it at once, and the count is unchanged.
    wake = wake_columns(exponential(FINAL, READY))
    wake["ready"] = np.maximum(wake["ready"], edge(wake["time"], 1e-9, rising=False))
    wake["rst"] = VDD - wake["ready"]
    assert wake_us(tmp_path, wake, settled_columns(FINAL)) == pytest.approx(6.4505 - 0.5675, abs=1e-6)


@pytest.mark.parametrize("edges", [21, 23, 1])
def test_wrong_count_fails(tmp_path, edges):
    ready_at = FIRST_EDGE + (edges - 1) * PERIOD + 0.4e-9
    fails(tmp_path, wake_columns(exponential(FINAL, READY), ready_at=ready_at), settled_columns(FINAL))


def test_count_is_on_the_gated_clock(tmp_path):
    # a gated clock that starts one cycle late moves ready to the 21st of its own edges
    wake = wake_columns(exponential(FINAL, READY))
    wake["clkg"] = np.where(wake["time"] > FIRST_EDGE + 60e-9, wake["clkg"], 0.0)
    fails(tmp_path, wake, settled_columns(FINAL))


def test_gated_clock_missing(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["clkg"] = np.zeros_like(wake["time"])
    fails(tmp_path, wake, settled_columns(FINAL))


def test_release_on_a_clock_edge(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["pd"] = edge(wake["time"], FIRST_EDGE - 0.5e-9, rising=False)
    fails(tmp_path, wake, settled_columns(FINAL))


# wake-up run failures

def test_rising_edge_gives_no_figure(tmp_path):
    fails(tmp_path, invert_clock(wake_columns(exponential(FINAL, READY))), settled_columns(FINAL))


def test_swapped_outputs(tmp_path):
    fails(tmp_path, swap_outputs(wake_columns(exponential(FINAL, READY))), settled_columns(FINAL))


def test_output_at_rail(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["voutp"] = np.full_like(wake["time"], VDD)
    wake["voutn"] = np.zeros_like(wake["time"])
    fails(tmp_path, wake, settled_columns(FINAL))


def test_ready_never_rises(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["ready"] = np.zeros_like(wake["time"])
    wake["rst"] = np.full_like(wake["time"], VDD)
    fails(tmp_path, wake, settled_columns(FINAL))


def test_ready_falls_again(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["ready"] = np.where(wake["time"] > 8e-6, 0.0, wake["ready"])
    fails(tmp_path, wake, settled_columns(FINAL))


def test_held_in_reset(tmp_path):
    fails(tmp_path, wake_columns(exponential(0.0, READY)), settled_columns(FINAL))


def test_rst_still_high(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["rst"] = np.full_like(wake["time"], VDD)
    fails(tmp_path, wake, settled_columns(FINAL))


def test_pd_never_falls(tmp_path):
    wake = wake_columns(exponential(FINAL, READY))
    wake["pd"] = np.full_like(wake["time"], VDD)
    fails(tmp_path, wake, settled_columns(FINAL))


def test_still_moving_at_the_end(tmp_path):
    # The last sample is 1.6% high. The mean of the last five is within 1% of the settled output,
    # but the output has not stayed in the band for five samples.
    wake = wake_columns(exponential(FINAL, READY))
    wake["voutp"] = wake["voutp"] + np.where(wake["time"] > 12.9e-6, 0.016 * FINAL, 0)
    fails(tmp_path, wake, settled_columns(FINAL))


# settled run failures

def test_settled_gain_window(tmp_path):
    # 0.5 V -0.2 dB lies outside the +-0.15 dB window
    final = 0.5 * 10 ** (-0.2 / 20)
    fails(tmp_path, wake_columns(exponential(final, READY)), settled_columns(final))


def test_settled_swapped_outputs(tmp_path):
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), swap_outputs(settled_columns(FINAL)))


def test_settled_rising_edge(tmp_path):
    # sampled on the rising edge the settled run reads half its output
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), invert_clock(settled_columns(FINAL)))


def test_settled_run_still_moving(tmp_path):
    # 0.2% per microsecond moves the last ten cycles by 0.2 mV, over a tenth of the band
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL, drift=2e-3))
    assert wake_us(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL, drift=1e-4)) > 0


def test_settled_run_reset(tmp_path):
    settled = settled_columns(FINAL)
    settled["rst"] = np.where(settled["time"] < 0.1e-6, VDD, 0.0)
    fails(tmp_path, wake_columns(exponential(FINAL, READY)), settled)


# files, as the script is run

def run_script(directory):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, str(POST / "wakeup.py")], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_script_prints_the_figure(tmp_path):
    write_runs(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "wake_us"
    assert float(value) == pytest.approx(6.4505 - 0.5675, abs=1e-4)


@pytest.mark.parametrize("name", ["wakeup.dat", "settled.dat"])
@pytest.mark.parametrize("case", [None, "missing_column.dat", "garbled.dat", "short_line.dat", "header_only.dat"])
def test_script_fails_on_bad_input(tmp_path, name, case):
    write_runs(tmp_path, wake_columns(exponential(FINAL, READY)), settled_columns(FINAL))
    if case is None:
        (tmp_path / name).unlink()
    else:
        shutil.copy(CASES / case, tmp_path / name)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""
