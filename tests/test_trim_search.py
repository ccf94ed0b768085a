"""Trim search with a main offset of +6 and -6 mV at ss_cold: the final code lies within one step of the ideal."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "trim-search"
CORNER = "ss_cold"
VIN = "0.5"
CODE_COUNT = 63


def figure(text, bench, name):
    """The one figure of a name that a signoff sim run of a bench printed."""
    values = re.findall(rf"^{bench} {CORNER}[^:]*:.*\b{name}=([^,\s]+)", text, re.MULTILINE)
    if len(values) != 1:
        raise AssertionError(f"expected one {bench} figure {name}, found {len(values)}")
    return float(values[0])


def ideal_code(offset_mv, trim_low_mv, trim_high_mv):
    """Code whose DAC shift, linear between the end codes, cancels the offset seen at code 32."""
    step = (trim_high_mv - trim_low_mv) / CODE_COUNT
    if step <= 0:
        raise AssertionError(f"the trim step of {step:.4g} mV is not positive")
    return 32 - offset_mv / step


def test_figure_parsing():
    text = "trim ss_cold vin=0.5: trim_low_mv=-10.9, offset_mv=5.8\nwakeup ss_cold vin=0.5: trim_code=14\n"
    assert figure(text, "trim", "offset_mv") == pytest.approx(5.8)
    assert figure(text, "wakeup", "trim_code") == 14
    with pytest.raises(AssertionError):
        figure(text, "wakeup", "offset_uv")
    with pytest.raises(ValueError):
        figure("trim ss_cold: offset_mv=lots\n", "trim", "offset_mv")


def test_ideal_code_known_answers():
    # 63 steps of 1/3 mV: +2 mV at code 32 needs six steps down, -2 mV six steps up
    assert ideal_code(2.0, -32 / 3, 31 / 3) == pytest.approx(26)
    assert ideal_code(-2.0, -32 / 3, 31 / 3) == pytest.approx(38)
    with pytest.raises(AssertionError):
        ideal_code(2.0, 31 / 3, -32 / 3)


def run_case(sign):
    """Copy the project, add the series offset, and return the ideal and the final code."""
    copy = OUT / sign
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for folder in ("cells", "benches", "signoff", "rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copytree(ROOT / "build" / "rtl", copy / "build" / "rtl")
    patch = ROOT / "tests" / "cases" / f"main_offset_{sign}6mv.patch"
    print(f"trim search {sign}: patching a copy with {patch.name}", flush=True)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    outputs = {}
    for bench in ("trim", "wakeup"):
        command = ["signoff", "sim", "signoff/azbuf.toml", bench, "--corner", CORNER, "--at", f"vin={VIN}",
                   "-j", "1", "--out", f"build/{bench}"]
        if bench == "wakeup":
            command[5:5] = ["--samples", "0"]
        print(f"trim search {sign}: running {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        print(result.stdout[-1500:], flush=True)
        assert result.returncode == 0, result.stderr[-2000:]
        outputs[bench] = result.stdout

    ideal = ideal_code(figure(outputs["trim"], "trim", "offset_mv"), figure(outputs["trim"], "trim", "trim_low_mv"),
                       figure(outputs["trim"], "trim", "trim_high_mv"))
    return ideal, figure(outputs["wakeup"], "wakeup", "trim_code")


def test_final_code_within_one_step_for_both_signs():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(("plus", "minus"), pool.map(run_case, ["plus", "minus"])))
    for sign, (ideal, code) in results.items():
        print(f"trim search {sign}: ideal code {ideal:.2f}, final code {code:.0f}", flush=True)
    # The two cases must land on opposite sides of code 32
    assert results["plus"][0] < 32 < results["minus"][0]
    for sign, (ideal, code) in results.items():
        assert abs(code - ideal) <= 1.0, f"{sign}: final code {code:.0f}, ideal {ideal:.2f}"
