"""Known-answer tests of the sequencer's reset test."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402

SAMPLES = 52


def copy_project(tmp_path):
    for name in ("rtl", "benches", "cells", "tests"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def run_reset(folder, netlist="cells/azctl.spice"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(folder / netlist)
    return subprocess.run([sys.executable, "benches/logic_reset.py"], cwd=folder, env=environment,
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def test_sequencer_resets_every_output(tmp_path):
    result = run_reset(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"samples": SAMPLES, "unknown_outputs": 0}


def test_unreset_counter_leaves_ready_unknown(tmp_path):
    folder = copy_project(tmp_path)
    patch = folder / "tests/faults/ready_counter_unreset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    result = run_reset(folder)
    assert result.returncode == 0, result.stderr
    # READY alone is unknown, at every sample
    assert figures(result) == {"samples": SAMPLES, "unknown_outputs": SAMPLES}


def test_floating_outputs_count(tmp_path):
    folder = copy_project(tmp_path)
    rtl = folder / "rtl/azctl.sv"
    text = rtl.read_text()
    text = text.replace("assign strobe = (state == TRIAL) && !clk;", "assign strobe = 1'bz;")
    text = text.replace("assign hold   = !release_hold;", "assign hold   = 1'bz;")
    rtl.write_text(text)
    result = run_reset(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"samples": SAMPLES, "unknown_outputs": 2 * SAMPLES}


def test_missing_netlist_fails(tmp_path):
    folder = copy_project(tmp_path)
    assert run_reset(folder, netlist=None).returncode != 0
    assert run_reset(folder, netlist="cells/no_such.spice").returncode != 0


def test_netlist_without_sequencer_fails(tmp_path):
    folder = copy_project(tmp_path)
    assert run_reset(folder, netlist="cells/bias.spice").returncode != 0


def test_missing_rtl_fails(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "rtl/azctl.sv").unlink()
    result = run_reset(folder)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_garbled_sample_fails():
    outputs = ["trim0", "ready"]
    assert logic_reset.count_unknown("sample trim0=0 ready=x\n", outputs) == (1, 1)
    assert logic_reset.count_unknown("sample trim0=z ready=x\nsample trim0=1 ready=0\n", outputs) == (2, 2)
    with pytest.raises(logic_reset.ResetError):
        logic_reset.count_unknown("sample trim0=0 ready=\n", outputs)
    with pytest.raises(logic_reset.ResetError):
        logic_reset.count_unknown("sample trim0=0\n", outputs)
    with pytest.raises(logic_reset.ResetError):
        logic_reset.count_unknown("no samples here\n", outputs)
