"""Known-answer check of the input-current bench: a 2 pA bench sink must read 2 pA more."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "iin-known-answer"


def run_iin(sink):
    """Run the iin bench at tt with an extra bench sink and return the signed current in pA."""
    out = OUT / f"sink_{sink}"
    shutil.rmtree(out, ignore_errors=True)
    # The test's configuration is the sign-off's own with longer time-outs
    command = ["signoff", "sim", "tests/cases/iin_known_answer.toml", "iin", "--corner", "tt", "--samples", "0",
               "--at", "vin=0.35", "--at", f"isink={sink}", "-j", "1", "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], flush=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return signed_current(result.stdout)


def signed_current(text):
    """The one signed input current that the bench printed, in pA."""
    values = re.findall(r"iin_signed_pa=([^,\s]+)", text)
    if len(values) != 1:
        raise AssertionError(f"expected one iin_signed_pa figure, found {len(values)}")
    return float(values[0])


def test_signed_current_parsing():
    assert signed_current("iin tt: release_us=650, iin_signed_pa=-0.42, iin_pa=0.42") == pytest.approx(-0.42)
    with pytest.raises(AssertionError):
        signed_current("iin tt: the measure found nothing")
    with pytest.raises(ValueError):
        signed_current("iin tt: iin_signed_pa=garbled")



def test_two_picoamp_sink_reads_two_picoamp_more():
    # Run both cases side by side, each on its own core
    with ThreadPoolExecutor(max_workers=2) as pool:
        base, loaded = pool.map(run_iin, [0, 2e-12])
    print(f"iin without sink {base:.3f} pA, with 2 pA sink {loaded:.3f} pA", flush=True)
    assert loaded - base == pytest.approx(2.0, rel=0.10)
