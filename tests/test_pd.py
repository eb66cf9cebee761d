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
import pd  # noqa: E402

STOP = 2e-6


def pd_columns(analog=3e-6, logic=1.5e-6, spike=100e-6):
    """Supply currents as ngspice gives them (negative while a supply delivers).

    The first half starts at 50 uA on vdda and decays, which must not count. In the second half vddd
    carries a 100 uA spike 1.1 ns wide every 100 ns, sampled far more densely than the rest, so a plain
    mean of the samples reads about four times the true average.
    """
    coarse = np.arange(0, STOP + 1e-12, 5e-9)
    spikes = np.arange(1.02e-6, STOP, 100e-9)
    corners = np.array([0, 0.1e-9, 1.1e-9, 1.2e-9])
    dense = np.concatenate([start + np.concatenate([corners, np.arange(-0.5e-9, 1.75e-9, 0.25e-9)]) for start in spikes])
    time = np.unique(np.round(np.concatenate([coarse, dense]), 15))

    settling = 50e-6 * np.exp(-time / 0.04e-6)
    shape = np.zeros_like(time)
    for start in spikes:
        shape += np.interp(time, start + corners, [0, 1, 1, 0], left=0, right=0)
    return {"time": time, "ivdda": -(analog + settling), "ivddd": -(logic + spike * shape)}


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")


def test_known_current(tmp_path):
    write(tmp_path / "pd.dat", pd_columns())
    # 3 + 1.5 uA, and ten spikes of 100 uA x 1.1 ns over 1 us
    assert pd.measure(tmp_path)["idd_ua"] == pytest.approx(4.5 + 1.1, rel=1e-6)


@pytest.mark.parametrize("analog, logic", [(2e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_both_supplies_count(tmp_path, analog, logic):
    write(tmp_path / "pd.dat", pd_columns(analog, logic, spike=0))
    assert pd.measure(tmp_path)["idd_ua"] == pytest.approx(2.5, rel=1e-6)


def test_reversed_current_fails(tmp_path):
    columns = pd_columns()
    columns["ivdda"] = -columns["ivdda"]
    columns["ivddd"] = -columns["ivddd"]
    write(tmp_path / "pd.dat", columns)
    with pytest.raises(measure.MeasureError):
        pd.measure(tmp_path)


@pytest.mark.parametrize("supply", ["ivdda", "ivddd"])
def test_missing_supply_fails(tmp_path, supply):
    columns = pd_columns()
    del columns[supply]
    write(tmp_path / "pd.dat", columns)
    with pytest.raises(measure.MeasureError):
        pd.measure(tmp_path)


def run_script(directory):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory)}
    return subprocess.run(
        [sys.executable, str(POST / "pd.py")], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_script_prints_the_figure(tmp_path):
    write(tmp_path / "pd.dat", pd_columns())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "idd_ua"
    assert float(value) == pytest.approx(5.6, rel=1e-5)


@pytest.mark.parametrize("case", ["pd_one_supply.dat", "pd_garbled.dat", None])
def test_script_fails_on_bad_input(tmp_path, case):
    if case is not None:
        (tmp_path / "pd.dat").write_text((CASES / case).read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""


def test_good_case_passes(tmp_path):
    # the broken cases are this file with one column dropped or one field garbled
    (tmp_path / "pd.dat").write_text((CASES / "pd_supplies.dat").read_text())
    assert pd.measure(tmp_path)["idd_ua"] == pytest.approx(3.0, rel=1e-6)
