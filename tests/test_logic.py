import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {"bench": ("sequencer_tb", "failures"), "reset": ("sequencer_reset_tb", "unknowns")}


@pytest.fixture
def project(tmp_path):
    """The script, the RTL and the logic benches in a scratch project root."""
    root = tmp_path / "project"
    for name in ("scripts/logic_bench.sh", "rtl/sequencer.sv"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    shutil.copytree(ROOT / "benches" / "logic", root / "benches" / "logic")
    return root


def run(root, kind):
    environment = {**os.environ, "SIGNOFF_DIR": str(root.parent / "out")}
    return subprocess.run(
        ["bash", "scripts/logic_bench.sh", kind], cwd=root, env=environment, capture_output=True, text=True
    )


def figure(result, name):
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return int(values[0])


def bench_file(root, kind):
    return root / "benches" / "logic" / f"{BENCHES[kind][0]}.sv"


@pytest.mark.parametrize("kind", BENCHES)
def test_clean_rtl(project, kind):
    result = run(project, kind)
    assert result.returncode == 0, result.stderr
    assert figure(result, BENCHES[kind][1]) == 0
    assert (project.parent / "out" / f"{BENCHES[kind][0]}.log").is_file()


@pytest.mark.parametrize("kind", BENCHES)
def test_missing_bench(project, kind):
    bench_file(project, kind).unlink()
    result = run(project, kind)
    assert result.returncode != 0
    assert result.stderr != ""


@pytest.mark.parametrize("kind", BENCHES)
def test_garbled_bench(project, kind):
    path = bench_file(project, kind)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert run(project, kind).returncode != 0


@pytest.mark.parametrize("kind", BENCHES)
def test_bench_without_figure(project, kind):
    top = BENCHES[kind][0]
    bench_file(project, kind).write_text(f'module {top};\n  initial $display("done");\nendmodule\n')
    assert run(project, kind).returncode != 0


def test_bench_stopped_by_fatal(project):
    top = BENCHES["bench"][0]
    bench_file(project, "bench").write_text(
        f'module {top};\n  initial begin\n    $display("failures = 0");\n    $fatal(1, "stop");\n  end\nendmodule\n'
    )
    assert run(project, "bench").returncode != 0


def test_unknown_kind(project):
    assert run(project, "synth").returncode != 0


def plant(root, old, new):
    """A deliberate test bug, written into the scratch copy's RTL only."""
    path = root / "rtl" / "sequencer.sv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("compare", ["count == hold - 5'd1", "count == hold + 5'd1"])
def test_off_by_one_count_fails(project, compare):
    plant(project, "count == hold", compare)
    result = run(project, "bench")
    assert result.returncode == 0, result.stderr
    assert figure(result, "failures") > 0


def test_ready_without_clear_is_unknown(project):
    plant(project, "      ready        <= 1'b0;\n", "")
    result = run(project, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result, "unknowns") > 0


def test_synchronous_clear_is_unknown(project):
    plant(project, "posedge clk or posedge pd", "posedge clk")
    result = run(project, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result, "unknowns") > 0
