"""Known-answer tests of the measurements written inside the startup and noise decks."""

import math
import subprocess
from pathlib import Path

import pytest

from decks import measure_part, printed_figures

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def run_deck(tmp_path, name, sources, bench):
    """Run the bench's measurement on stand-in sources and return the printed figures."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{name}\n{sources}\n{measure_part(bench)}\n.end\n")
    print("running", deck, flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return printed_figures(result.stdout)


def startup_sources(en, bias, vpump):
    """Known waveforms on the startup bench's nets, each a PWL list of (microseconds, value)."""
    def pwl(points, scale):
        return " ".join(f"{time}u {value * scale:g}" for time, value in points)
    return f"""VEN en 0 pwl(0 0 {pwl(en, 1)})
VTN tnd 0 0
ITN 0 tnd pwl(0 0 {pwl(bias, 1e-9)})
VP vpump 0 pwl(0 0 {pwl(vpump, 1)})"""


# EN edge at 20 us, and EN tied to a supply that reaches 95% at 19.5 us
EN_EDGE = [(20, 0), (20.005, 1.2)]
EN_RAMP = [(10, 0), (20, 1.2)]


def overshoot(start, length):
    """VPUMP rising to 2.3 V halfway through its start-up and falling back to 2.0 V, so it last
    leaves the 5% band five sixths of the way."""
    return [(start, 0), (start + length / 2, 2.3), (start + length, 2.0)]


@pytest.mark.parametrize("name, bias_end, vpump_length, bias_us, vpump_us", [
    ("vpump_worst", 40, 30, 19.0, 25.0),
    ("bias_worst", 60, 12, 38.0, 10.0),
])
def test_startup_picks_the_later_signal_after_en(tmp_path, name, bias_end, vpump_length, bias_us, vpump_us):
    sources = startup_sources(EN_EDGE, [(20, 0), (bias_end, 100)], overshoot(20, vpump_length))
    figures = run_deck(tmp_path, f"startup_{name}", sources, "startup.sp")
    assert figures["bias_us"] == pytest.approx(bias_us, abs=0.2)
    assert figures["vpump_us"] == pytest.approx(vpump_us, abs=0.2)
    assert figures["startup_us"] == pytest.approx(max(bias_us, vpump_us), abs=0.2)


def test_startup_counts_from_the_end_of_a_supply_ramp(tmp_path):
    sources = startup_sources(EN_RAMP, [(10, 0), (30, 100)], overshoot(10, 48))
    figures = run_deck(tmp_path, "startup_ramp", sources, "startup.sp")
    assert figures["bias_us"] == pytest.approx(9.5, abs=0.2)
    assert figures["vpump_us"] == pytest.approx(30.5, abs=0.2)
    assert figures["startup_us"] == pytest.approx(30.5, abs=0.2)


def test_startup_reads_zero_for_a_bias_settled_before_en(tmp_path):
    sources = startup_sources(EN_EDGE, [(1, 0), (5, 100)], overshoot(20, 30))
    figures = run_deck(tmp_path, "startup_early", sources, "startup.sp")
    assert figures["bias_us"] == pytest.approx(0.0, abs=0.01)
    assert figures["startup_us"] == pytest.approx(25.0, abs=0.2)


def test_startup_without_a_net_prints_no_figure(tmp_path):
    sources = startup_sources(EN_EDGE, [(20, 0), (40, 100)], overshoot(20, 30))
    sources = "\n".join(line for line in sources.splitlines() if not line.startswith("VP "))
    figures = run_deck(tmp_path, "startup_missing", sources, "startup.sp")
    assert "startup_us" not in figures


def noise_sources(resistance):
    """A resistor in series with the reference into an ideal buffer, so the input noise is 4kTR."""
    return f"""VREF vin 0 dc 0.35 ac 1
R1 vin a {resistance}
EBUF vout 0 a 0 1"""


@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_reads_the_thermal_noise_of_a_resistor(tmp_path, resistance):
    figures = run_deck(tmp_path, f"noise_{int(resistance)}", noise_sources(resistance), "noise.sp")
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance) * 1e9
    assert figures["en_50k_nv"] == pytest.approx(expected, rel=0.01)


def test_noise_without_the_reference_source_prints_no_figure(tmp_path):
    sources = noise_sources(10e3).replace("VREF vin", "VSRC vin")
    figures = run_deck(tmp_path, "noise_missing", sources, "noise.sp")
    assert "en_50k_nv" not in figures
