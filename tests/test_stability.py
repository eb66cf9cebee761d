import math
import os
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
import stability  # noqa: E402

FREQUENCY = np.logspace(4, math.log10(3e9), 221)
DOMINANT = 1e3
VDD = 1.8
PERIOD = 100e-9
STEP_AT = 1e-6


# loop gains

def two_pole(frequency, unity, margin):
    """Loop gain with a 1 kHz pole and a second pole placed for the given margin at unity."""
    second = unity / math.tan(math.radians(180 - margin) - math.atan(unity / DOMINANT))
    gain = math.hypot(1, unity / DOMINANT) * math.hypot(1, unity / second)
    loop = gain / ((1 + 1j * frequency / DOMINANT) * (1 + 1j * frequency / second))
    return np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))


def loop_columns(margins, unity=80e6):
    columns = {"frequency": FREQUENCY}
    for loop, margin in zip(stability.LOOPS, margins):
        magnitude, phase = two_pole(FREQUENCY, unity, margin)
        columns[f"{loop}_mag"] = magnitude
        columns[f"{loop}_phase"] = phase
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def test_two_pole_margin_by_hand():
    # second pole at the unity-gain frequency: 45 deg from it, 90 from the dominant pole
    unity = 100e6
    gain = math.hypot(1, unity / DOMINANT) * math.sqrt(2)
    loop = gain / ((1 + 1j * FREQUENCY / DOMINANT) * (1 + 1j * FREQUENCY / unity))
    magnitude, phase = np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))
    crossing, margin = stability.loop_margin(FREQUENCY, magnitude, phase)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / DOMINANT)) + 45, abs=0.2)
    assert crossing == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("margin", [35.0, 60.0, 72.5])
def test_known_margin(margin):
    magnitude, phase = two_pole(FREQUENCY, 80e6, margin)
    crossing, found = stability.loop_margin(FREQUENCY, magnitude, phase)
    assert found == pytest.approx(margin, abs=0.2)
    assert crossing == pytest.approx(80e6, rel=0.01)


def test_phase_on_another_branch():
    magnitude, phase = two_pole(FREQUENCY, 80e6, 60)
    wrapped = (phase + 180) % 360 - 180
    assert stability.loop_margin(FREQUENCY, magnitude, wrapped + 720)[1] == pytest.approx(60, abs=0.2)


def test_swapped_sign_fails():
    magnitude, phase = two_pole(FREQUENCY, 80e6, 60)
    with pytest.raises(measure.MeasureError):
        stability.loop_margin(FREQUENCY, magnitude, phase + 180)


@pytest.mark.parametrize("scale", [1e4, 1e-6])
def test_loop_that_never_crosses_unity(scale):
    magnitude, phase = two_pole(FREQUENCY, 80e6, 60)
    with pytest.raises(measure.MeasureError):
        stability.loop_margin(FREQUENCY, magnitude * scale, phase)


def test_worst_of_several_crossings():
    frequency = np.array([1e4, 1e6, 2e6, 1e7, 2e7, 1e8])
    magnitude = np.array([100, 2, 0.5, 0.5, 2, 0.1])
    phase = np.array([-60, -100, -100, -150, -150, -150])
    crossing, margin = stability.loop_margin(frequency, magnitude, phase)
    assert margin == pytest.approx(30)
    assert 1e7 < crossing < 1e8


@pytest.mark.parametrize("low, high", [(0, 7), (7, 0), (2, 5), (5, 2)])
def test_worst_loop_in_both_orders(tmp_path, low, high):
    margins = [75.0] * 8
    margins[low], margins[high] = 52.0, 64.0
    write(tmp_path / "stability_loops.dat", loop_columns(margins))
    figures = stability.loop_figures(tmp_path / "stability_loops.dat")
    assert figures["pm_deg"] == pytest.approx(52.0, abs=0.2)
    assert figures[f"pm_{stability.LOOPS[low]}_deg"] == pytest.approx(52.0, abs=0.2)
    assert figures[f"pm_{stability.LOOPS[high]}_deg"] == pytest.approx(64.0, abs=0.2)
    assert figures[f"ugf_{stability.LOOPS[high]}_mhz"] == pytest.approx(80, rel=0.01)


def test_one_loop_never_crossing_fails(tmp_path):
    columns = loop_columns([70.0] * 8)
    columns["bq2_ota2_hold_mag"] = columns["bq2_ota2_hold_mag"] * 1e4
    write(tmp_path / "stability_loops.dat", columns)
    with pytest.raises(measure.MeasureError):
        stability.loop_figures(tmp_path / "stability_loops.dat")


def test_loops_case_file():
    figures = stability.loop_figures(CASES / "stability_loops.dat")
    margins = [80.0, 82.0, 86.0, 64.0, 83.0, 85.0, 86.5, 72.0]
    unity = [76, 64, 34, 124, 64, 54, 32, 87]
    for loop, margin, megahertz in zip(stability.LOOPS, margins, unity):
        assert figures[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.5)
        assert figures[f"ugf_{loop}_mhz"] == pytest.approx(megahertz, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(64.0, abs=0.5)


# common-mode step

def phase2(time):
    """p2 falls over the nanosecond before 2.5 ns + k 100 ns and rises near 54 ns + k 100 ns."""
    phase = np.mod(time - 1.5e-9, PERIOD)
    return VDD * np.interp(phase, [0, 1e-9, 52e-9, 53e-9, PERIOD], [1, 0, 0, 1, 1])


def cm_columns(responses, p1_responses=None, start=0.888, step=0.05, approach=0.0, stop=2.5e-6, fast=None):
    """A vcm step of the given size at 1 us and an output common mode that follows it.

    The common mode is start + step * responses[k] at the end of the k-th p2 after the step (the last
    value holds after the list). During the p1 that follows it moves to start + step * p1_responses[k],
    or straight to the next value, and it settles to the next value during p2. Before the step it
    starts approach * step away from start and halves that distance every cycle. ota_fast's outputs
    follow the fast responses in the same way, or the same ones.
    """
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    ends = np.arange(2.5e-9, stop, PERIOD)
    after = ends > STEP_AT
    count = np.count_nonzero(after)

    def held(values):
        return start + step * np.concatenate([values, np.full(count, values[-1])])[:count]

    levels = start + approach * step * 0.5 ** np.arange(ends.size)
    levels[after] = held(responses)
    following = np.append(levels[1:], levels[-1])
    p1 = following.copy()
    if p1_responses is not None:
        p1[after] = held(p1_responses)

    points = np.column_stack([ends, ends + 4e-9, ends + 48e-9, ends + 80e-9]).ravel()
    values = np.column_stack([levels, p1, p1, following]).ravel()
    common = np.interp(time, points, values)
    if fast is None:
        fast_common = common
    else:
        fast_levels = levels.copy()
        fast_levels[after] = held(fast)
        fast_following = np.append(fast_levels[1:], fast_levels[-1])
        fast_values = np.column_stack([fast_levels, fast_following, fast_following, fast_following]).ravel()
        fast_common = np.interp(time, points, fast_values)
    reference = VDD / 2 + step * np.clip((time - STEP_AT) / 1e-9, 0, 1)
    return {
        "time": time,
        "phase2": phase2(time),
        "reference": reference,
        "outp": common + 0.1,
        "outn": common - 0.1,
        "fast_outp": fast_common + 0.05,
        "fast_outn": fast_common - 0.05,
    }


OVERSHOOT = [0.0, 0.5, 1.2, 0.9, 1.05, 0.98, 1.01, 1.0]


def test_known_overshoot(tmp_path):
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT))
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == pytest.approx(20.0, abs=1e-6)


def test_overshoot_from_the_last_sample_before_the_step(tmp_path):
    columns = cm_columns(OVERSHOOT, approach=-0.4)
    write(tmp_path / "stability_cm.dat", columns)
    last = 0.888 - 0.4 * 0.05 * 0.5**9
    expected = 100 * 0.2 * 0.05 / (0.888 + 0.05 - last)
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == pytest.approx(expected, abs=1e-6)


def test_known_overshoot_with_a_falling_step(tmp_path):
    columns = cm_columns(OVERSHOOT, step=-0.05)
    write(tmp_path / "stability_cm.dat", columns)
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == pytest.approx(20.0, abs=1e-6)


def test_sampled_at_the_end_of_p2(tmp_path):
    # the first p1s after the step reach 60% above the final value, which no end of p2 sees
    columns = cm_columns(OVERSHOOT, p1_responses=[1.6, 1.6, 1.6, 1.0])
    write(tmp_path / "stability_cm.dat", columns)
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == pytest.approx(20.0, abs=1e-6)
    inverted = {**columns, "phase2": VDD - columns["phase2"]}
    write(tmp_path / "stability_cm.dat", inverted)
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") > 40


def test_monotonic_step_is_zero(tmp_path):
    responses = [1 - 0.5**k for k in range(15)]
    write(tmp_path / "stability_cm.dat", cm_columns(responses))
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == 0


def test_common_mode_that_barely_moves(tmp_path):
    responses = [0.4 * (1 - 0.5**k) for k in range(15)]
    write(tmp_path / "stability_cm.dat", cm_columns(responses))
    with pytest.raises(measure.MeasureError):
        stability.common_mode_overshoot(tmp_path / "stability_cm.dat")


def test_common_mode_stepping_the_wrong_way(tmp_path):
    # 30 mV above vcm, then 25 mV down for a 50 mV step up, so both levels lie within 50 mV of vcm
    write(tmp_path / "stability_cm.dat", cm_columns([-0.5], start=0.93))
    with pytest.raises(measure.MeasureError, match="moves -25.00 mV for a 50.00 mV vcm step"):
        stability.common_mode_overshoot(tmp_path / "stability_cm.dat")


@pytest.mark.parametrize("start", [0.83, 0.97])
def test_common_mode_away_from_vcm(tmp_path, start):
    # 70 mV below or 70 mV above vcm before the step, and as far from it after
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT, start=start))
    with pytest.raises(measure.MeasureError, match="from vcm"):
        stability.common_mode_overshoot(tmp_path / "stability_cm.dat")


def test_common_mode_near_vcm_passes(tmp_path):
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT, start=0.86))
    assert stability.common_mode_overshoot(tmp_path / "stability_cm.dat") == pytest.approx(20.0, abs=1e-6)


def test_common_mode_still_moving(tmp_path):
    responses = [1 - 0.8**k for k in range(15)]
    write(tmp_path / "stability_cm.dat", cm_columns(responses))
    with pytest.raises(measure.MeasureError):
        stability.common_mode_overshoot(tmp_path / "stability_cm.dat")


@pytest.mark.parametrize("ota, fast, worst", [(OVERSHOOT, [0.3, 0.8, 1.0], 20.0), ([0.5, 1.0], OVERSHOOT, 20.0)])
def test_worse_of_the_two_amplifiers(tmp_path, ota, fast, worst):
    write(tmp_path / "stability_cm.dat", cm_columns(ota, fast=fast))
    figures = stability.measure_common_mode(tmp_path / "stability_cm.dat")
    assert figures["cm_overshoot_pct"] == pytest.approx(worst, abs=1e-6)
    assert min(figures["cm_overshoot_ota_pct"], figures["cm_overshoot_fast_pct"]) == 0


def test_fast_amplifier_still_moving_fails(tmp_path):
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT, fast=[1 - 0.8**k for k in range(15)]))
    with pytest.raises(measure.MeasureError, match="fast_outp"):
        stability.measure_common_mode(tmp_path / "stability_cm.dat")


def test_no_vcm_step(tmp_path):
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT, step=0.0))
    with pytest.raises(measure.MeasureError):
        stability.common_mode_overshoot(tmp_path / "stability_cm.dat")


# the script as the sign-off runs it

def run_script(directory):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, str(POST / "stability.py")], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_script_prints_every_figure(tmp_path):
    (tmp_path / "stability_loops.dat").write_text((CASES / "stability_loops.dat").read_text())
    write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    names = {"pm_deg", "cm_overshoot_pct", "cm_overshoot_ota_pct", "cm_overshoot_fast_pct"}
    for loop in stability.LOOPS:
        names |= {f"pm_{loop}_deg", f"ugf_{loop}_mhz"}
    assert set(figures) == names
    assert figures["pm_deg"] == pytest.approx(64.0, abs=0.5)
    assert figures["cm_overshoot_pct"] == pytest.approx(20.0, abs=1e-4)


@pytest.mark.parametrize(
    "loops, cm",
    [
        ("stability_loops_garbled.dat", None),
        ("stability_loops_missing_column.dat", None),
        ("stability_loops.dat", "stability_cm_missing_column.dat"),
        (None, None),
        ("stability_loops.dat", "missing"),
    ],
)
def test_script_fails_on_bad_input(tmp_path, loops, cm):
    if loops is not None:
        (tmp_path / "stability_loops.dat").write_text((CASES / loops).read_text())
    if cm is None:
        write(tmp_path / "stability_cm.dat", cm_columns(OVERSHOOT))
    elif cm != "missing":
        (tmp_path / "stability_cm.dat").write_text((CASES / cm).read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""
