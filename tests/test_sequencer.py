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

import measure  # noqa: E402
import sequencer  # noqa: E402

VDD = 1.8
PERIOD = 100e-9
STEP = 0.1e-9
FIRST_RISE = 100.5e-9
RELEASES = (55.5e-9, 65.5e-9, 75.5e-9, 85.5e-9, 95.5e-9)
STOP = 2.45e-6
CLOCK_TO_READY = 0.4e-9


def ramp(time, at, rising):
    """A 1 ns edge through half swing at time at."""
    level = np.clip((time - at) / 1e-9 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def gated_clock(time, release, first_rise=FIRST_RISE):
    """The bench clock (high from 0.5 ns to 50.5 ns of each period), low until the release."""
    phase = np.mod(time - (first_rise - 0.5e-9), PERIOD)
    running = VDD * np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, 1, 1, 0, 0])
    return np.where(time > release, running, 0.0)


def release_columns(count, release, ready_delay=CLOCK_TO_READY):
    time = np.arange(0, STOP + STEP / 2, STEP)
    if count is None:
        ready = np.zeros_like(time)
    else:
        ready = ramp(time, FIRST_RISE + (count - 1) * PERIOD + ready_delay, rising=True)
    return {"time": time, "pd": ramp(time, release, rising=False), "clkg": gated_clock(time, release), "ready": ready}


def columns(counts, releases=RELEASES, ready_delay=CLOCK_TO_READY):
    """One table for each release, as the bench writes them."""
    return [release_columns(count, release, ready_delay) for count, release in zip(counts, releases)]


def write(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.12e", header=" ".join(names), comments="")


def write_all(directory, tables):
    for number, table in enumerate(tables, start=1):
        write(directory / f"sequencer{number}.dat", table)


def run(tmp_path, tables):
    write_all(tmp_path, tables)
    return sequencer.measure(tmp_path)


def fails(tmp_path, tables):
    write_all(tmp_path, tables)
    with pytest.raises(measure.MeasureError):
        sequencer.measure(tmp_path)


def test_every_release_on_count(tmp_path):
    figures = run(tmp_path, columns([22] * 5))
    assert figures == {
        "ready_edges": 22,
        "ready_edges_1": 22,
        "ready_edges_2": 22,
        "ready_edges_3": 22,
        "ready_edges_4": 22,
        "ready_edges_5": 22,
    }


def test_counts_rising_not_falling_edges(tmp_path):
    # ready 0.4 ns after the 22nd rising edge, before the 22nd falling one
    assert run(tmp_path, columns([22] * 5))["ready_edges"] == 22
    # ready 10 ns after the 22nd falling edge is still the 22nd rising edge
    assert run(tmp_path, columns([22] * 5, ready_delay=60e-9))["ready_edges"] == 22


@pytest.mark.parametrize("counts, worst", [
    ([22, 22, 20, 22, 23], 20),
    ([22, 23, 22, 20, 22], 20),
    ([22, 21, 22, 22, 23], 23),
    ([23, 22, 22, 21, 22], 23),
    ([15, 22, 22, 22, 22], 15),
])
def test_worst_is_farthest_from_the_rtl(tmp_path, counts, worst):
    figures = run(tmp_path, columns(counts))
    assert figures["ready_edges"] == worst
    assert [figures[f"ready_edges_{number}"] for number in range(1, 6)] == counts


def test_rtl_count():
    assert sequencer.READY_EDGE == 22


def test_release_inside_recovery_window(tmp_path):
    releases = RELEASES[:4] + (FIRST_RISE - 1e-9,)
    fails(tmp_path, columns([22] * 5, releases=releases))


def test_release_while_clock_is_high(tmp_path):
    tables = columns([22] * 5)
    tables[1] = release_columns(22, 20.5e-9)
    fails(tmp_path, tables)


def test_ready_never_rises(tmp_path):
    fails(tmp_path, columns([22, 22, None, 22, 22]))


def test_ready_falls_again(tmp_path):
    tables = columns([22] * 5)
    tables[3]["ready"] = np.where(tables[3]["time"] > 2.35e-6, 0.0, tables[3]["ready"])
    fails(tmp_path, tables)


def test_ready_high_from_the_start(tmp_path):
    tables = columns([22] * 5)
    tables[0]["ready"] = np.full_like(tables[0]["time"], VDD)
    fails(tmp_path, tables)


def test_ready_state_at_the_start_is_cleared_by_pd(tmp_path):
    # a deck that starts the sequencer in its ready state: pd clears ready within the first nanoseconds
    tables = columns([22] * 5)
    tables[2]["ready"] = np.maximum(tables[2]["ready"], ramp(tables[2]["time"], 1e-9, rising=False))
    assert run(tmp_path, tables)["ready_edges_3"] == 22


def test_ready_rises_before_the_release(tmp_path):
    tables = columns([22] * 5)
    time = tables[2]["time"]
    tables[2]["ready"] = np.maximum(tables[2]["ready"], ramp(time, 20e-9, rising=True) * (time < 40e-9))
    fails(tmp_path, tables)


def test_pd_never_falls(tmp_path):
    tables = columns([22] * 5)
    tables[2]["pd"] = np.full_like(tables[2]["time"], VDD)
    fails(tmp_path, tables)


def test_pd_falls_twice(tmp_path):
    tables = columns([22] * 5)
    time = tables[4]["time"]
    pulse = ramp(time, 1.0e-6, rising=True) * (time < 1.1e-6)
    tables[4]["pd"] = np.maximum(tables[4]["pd"], pulse)
    fails(tmp_path, tables)


def test_clock_stopped(tmp_path):
    tables = columns([22] * 5)
    tables[1]["clkg"] = np.zeros_like(tables[1]["time"])
    fails(tmp_path, tables)


def test_one_release_missing(tmp_path):
    write_all(tmp_path, columns([22] * 4))
    with pytest.raises(measure.MeasureError):
        sequencer.measure(tmp_path)


def run_script(directory):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, str(POST / "sequencer.py")], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_script_prints_figures(tmp_path):
    write_all(tmp_path, columns([22, 22, 22, 23, 22]))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["ready_edges"] == "23"
    assert lines["ready_edges_4"] == "23"
    assert len(lines) == 6


@pytest.mark.parametrize(
    "case", [None, "sequencer_no_ready.dat", "missing_column.dat", "garbled.dat", "short_line.dat", "header_only.dat"]
)
def test_script_fails_on_bad_input(tmp_path, case):
    write_all(tmp_path, columns([22] * 5))
    if case is None:
        (tmp_path / "sequencer3.dat").unlink()
    else:
        shutil.copy(CASES / case, tmp_path / "sequencer3.dat")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""
