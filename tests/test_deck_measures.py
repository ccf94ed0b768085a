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


def startup_sources(en_vpump_end, ramp_vpump_end):
    """Known waveforms on the startup bench's nets.

    EN rises at 10 us and the supply reaches 95% at 19.5 us. Each bias current ramps linearly to
    100 nA, so it leaves the 5% band at 95% of its ramp. VPUMP after EN overshoots to 2.3 V halfway
    through its ramp and falls back to 2.0 V, so it last leaves the band five sixths of the way.
    """
    return f"""VDD2 vdd2 0 pwl(0 0 10u 0 20u 1.2)
VTN1 tnd1 0 0
ITN1 0 tnd1 pwl(0 0 10u 0 30u 100n)
VTN2 tnd2 0 0
ITN2 0 tnd2 pwl(0 0 19.5u 0 29.5u 100n)
VP1 vpump1 0 pwl(0 0 10u 0 {10 + en_vpump_end / 2}u 2.3 {10 + en_vpump_end}u 2.0)
VP2 vpump2 0 pwl(0 0 19.5u 0 {19.5 + ramp_vpump_end}u 2.0)"""


def test_startup_picks_the_vpump_overshoot_after_en(tmp_path):
    figures = run_deck(tmp_path, "startup_en", startup_sources(30, 16), "startup.sp")
    assert figures["en_bias_us"] == pytest.approx(19.0, abs=0.2)
    assert figures["en_vpump_us"] == pytest.approx(25.0, abs=0.2)
    assert figures["ramp_bias_us"] == pytest.approx(9.5, abs=0.2)
    assert figures["ramp_vpump_us"] == pytest.approx(15.2, abs=0.2)
    assert figures["startup_us"] == pytest.approx(25.0, abs=0.2)


def test_startup_picks_the_supply_ramp_when_it_is_worst(tmp_path):
    figures = run_deck(tmp_path, "startup_ramp", startup_sources(12, 40), "startup.sp")
    assert figures["en_vpump_us"] == pytest.approx(10.0, abs=0.2)
    assert figures["ramp_vpump_us"] == pytest.approx(38.0, abs=0.2)
    assert figures["startup_us"] == pytest.approx(38.0, abs=0.2)


def test_startup_without_a_net_prints_no_figure(tmp_path):
    sources = "\n".join(line for line in startup_sources(30, 16).splitlines() if not line.startswith("VP2"))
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
