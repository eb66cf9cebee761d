import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import measure  # noqa: E402
import startup  # noqa: E402

STOP = 3e-6
STEP = 1e-9
RELEASE = 0.2005e-6  # pdr falls from 0.2 us over 1 ns
RAMP_END = 1.1e-6  # the ramped supply reaches its final value
VDD = 1.8
SINK = 15e-6
SOURCE = 15.5e-6


def settling(final, tau, start, time, tail=0.0, tail_tau=1.2e-6):
    after = np.maximum(time - start, 0)
    current = final * (1 - np.exp(-after / tau)) - tail * final * np.exp(-after / tail_tau)
    return np.where(time > start, current, 0.0)


def columns(
    tau_release=0.2e-6, tau_ramp=0.1e-6, scale_release=1.0, scale_ramp=1.0, tail=0.0, st=0.005, slow=None
):
    """Probe currents of R and S; slow = (probe, tau) gives one probe of R its own time constant."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    ramp = VDD * np.clip((time - 0.1e-6) / 1e-6, 0, 1)
    data = {
        "time": time,
        "pdr": VDD * np.clip((0.201e-6 - time) / 1e-9, 0, 1),
        "vs": ramp,
        "inf": np.full_like(time, SINK),
        "ipf": np.full_like(time, SOURCE),
        "str": np.full_like(time, st),
        "sts": np.full_like(time, st),
    }
    for probe, final in (("n", SINK), ("p", SOURCE)):
        tau = slow[1] if slow and slow[0] == probe else tau_release
        data[f"i{probe}r"] = settling(final * scale_release, tau, RELEASE, time, tail)
        data[f"i{probe}s"] = settling(final * scale_ramp, tau_ramp, RAMP_END, time)
    return data


def write(directory, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(directory / "startup.dat", table, fmt="%.12e", header=" ".join(names), comments="")


def fails(directory):
    with pytest.raises(measure.MeasureError):
        startup.measure(directory)


def test_known_start_time(tmp_path):
    write(tmp_path, columns())
    # 0.2 us * ln 100 = 0.921 us after the release
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(0.2e-6 * math.log(100) * 1e6, abs=2e-3)


@pytest.mark.parametrize("tau_release, tau_ramp", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_start_time_is_the_worse_case(tmp_path, tau_release, tau_ramp):
    write(tmp_path, columns(tau_release, tau_ramp))
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(0.3e-6 * math.log(100) * 1e6, abs=2e-3)


def test_slow_tail_is_judged_against_the_forced_start(tmp_path):
    # A tenth of the current on a 1.2 us tail comes within 1% of the forced start's current only
    # 1.2 us * ln 10 = 2.76 us after the release.
    write(tmp_path, columns(tau_release=0.05e-6, tail=0.1))
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(1.2 * math.log(10), abs=5e-3)


def test_start_up_share_and_level(tmp_path):
    write(tmp_path, columns(scale_release=1.004, st=0.012))
    figures = startup.measure(tmp_path)
    assert figures["startup_share_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["startup_st_v"] == pytest.approx(0.012)


@pytest.mark.parametrize("probe", ["n", "p"])
def test_start_time_waits_for_the_slower_probe(tmp_path, probe):
    write(tmp_path, columns(tau_release=0.1e-6, slow=(probe, 0.25e-6)))
    assert startup.measure(tmp_path)["start_us"] == pytest.approx(0.25e-6 * math.log(100) * 1e6, abs=2e-3)


@pytest.mark.parametrize("scale_release, scale_ramp", [(1.006, 0.998), (1.002, 0.994)])
def test_share_is_the_larger_case(tmp_path, scale_release, scale_ramp):
    write(tmp_path, columns(scale_release=scale_release, scale_ramp=scale_ramp))
    assert startup.measure(tmp_path)["startup_share_pct"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("release_st, ramp_st", [(0.03, 0.01), (0.01, 0.03)])
def test_st_level_is_the_higher_case(tmp_path, release_st, ramp_st):
    data = columns()
    data["str"] = np.full_like(data["time"], release_st)
    data["sts"] = np.full_like(data["time"], ramp_st)
    write(tmp_path, data)
    assert startup.measure(tmp_path)["startup_st_v"] == pytest.approx(0.03)


@pytest.mark.parametrize("scale_release, scale_ramp", [(1.02, 1.0), (1.0, 0.97)])
def test_current_away_from_the_forced_start_fails(tmp_path, scale_release, scale_ramp):
    write(tmp_path, columns(scale_release=scale_release, scale_ramp=scale_ramp))
    fails(tmp_path)


def test_bias_that_never_starts(tmp_path):
    write(tmp_path, columns(scale_release=1e-4))
    fails(tmp_path)


def test_dead_forced_start(tmp_path):
    data = columns()
    data["inf"] = np.full_like(data["time"], 0.5e-6)
    write(tmp_path, data)
    fails(tmp_path)


def test_forced_start_still_moving(tmp_path):
    data = columns()
    data["ipf"] = SOURCE * (1 + 0.01 * data["time"] / STOP)
    write(tmp_path, data)
    fails(tmp_path)


def test_negative_currents(tmp_path):
    data = columns()
    for name in ("inr", "ipr", "ins", "ips", "inf", "ipf"):
        data[name] = -data[name]
    write(tmp_path, data)
    fails(tmp_path)


def test_missing_column(tmp_path):
    data = columns()
    del data["sts"]
    write(tmp_path, data)
    fails(tmp_path)
