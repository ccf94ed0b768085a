"""Known-answer tests of the power-on reset, headroom and nulling noise decks."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from decks import measure_part, printed_figures

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
EDGE = 1e-9
MEASURE_LINES = (".csparam", ".save", ".tran")
FAILURE = re.compile(r"^\s*error\b|failed!\s*$|simulation\(s\) aborted|timestep too small", re.I | re.M)


@dataclass
class Run:
    figures: dict
    failed: bool
    log: str


def run_deck(tmp_path, name, sources, bench):
    """Run the bench's measurement on stand-in sources.

    A run counts as failed when ngspice exits non-zero, prints an error or reports a failed
    measure, because signoff voids such a run and judges none of its figures.
    """
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{name}\n{sources}\n{measure_part(bench, MEASURE_LINES)}\n.end\n")
    print(f"{name}: ngspice on stand-ins for {bench}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(log)
    figures = printed_figures(result.stdout)
    failed = result.returncode != 0 or bool(FAILURE.search(log))
    print(f"{name}: {len(figures)} figures, {'failed' if failed else 'clean'}", flush=True)
    return Run(figures, failed, log)


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def assert_no_figure(run, names):
    for name in names:
        assert run.failed or name not in run.figures, f"{name} = {run.figures[name]} from a clean run"


# Power-on reset

POR_JUDGED = ["por_low_until_v", "por_hold_fast_us", "por_delay_fast_us"]
POR_FIGURES = POR_JUDGED + ["por_hold_slow_us", "por_trip_v", "por_fall_v", "en_rise_ns", "en_fall_ns",
                            "en_delay_ns", "idd_on_na", "idd_off_na"]


def por_sources(vdd=1.2, fast_trip=0.9, fast_release_us=20.0, slow_trip=0.85, slow_release=0.95, slow_drop=0.7,
                glitch=None, rise_ns=300, fall_ns=700, idd_off_na=7, idd_on_na=25, good_net=True,
                fast_released=True, slow_released=True, abort=False):
    """Known waveforms on the power-on reset bench's nets.

    Xfast and Xslow are stand-in subcircuits that hold only the inner nets good and t, so the
    deck's probes v(xfast.good) and v(xslow.good) reach them unchanged. GOOD steps to the supply at
    the trip voltage. On the fast ramp ENFAST follows half the supply from 0.1 V to 0.4 V, as a
    coupled output would, then ramps to the supply over 2 us from the release, so it crosses a
    quarter of the supply 0.5 us and half of it 1 us after the release. On the slow ramp ENSLOW
    steps to the supply at the release voltage and drops on the way down. ENLOGIC follows EN after
    known delays, and the load current steps from its off to its on value at 250 us.
    """
    fast_trip_at = 10e-6 * fast_trip / vdd
    coupled_from = 10e-6 * 0.1 / vdd
    coupled_until = 10e-6 * 0.4 / vdd
    fast_release = fast_release_us * 1e-6
    good_fast = pwl((0, 0), (fast_trip_at, 0), (fast_trip_at + EDGE, fast_trip), (10e-6, vdd))
    en_fast = [(0, 0), (coupled_from, 0), (coupled_from + EDGE, 0.05), (coupled_until, 0.2),
               (coupled_until + 0.1e-6, 0)]
    if fast_released:
        en_fast += [(fast_release, 0), (fast_release + 2e-6, vdd)]

    slow_trip_at = 1e-3 * slow_trip / vdd
    release_at = 1e-3 * slow_release / vdd
    drop_at = 1.2e-3 + 1e-3 * (vdd - slow_drop) / vdd
    good_slow = pwl((0, 0), (slow_trip_at, 0), (slow_trip_at + EDGE, slow_trip), (1e-3, vdd), (1.2e-3, vdd),
                    (2.2e-3, 0))
    en_slow = [(0, 0)]
    if glitch is not None:
        glitch_at = 1e-3 * glitch / vdd
        en_slow += [(glitch_at, 0), (glitch_at + EDGE, glitch), (glitch_at + 1e-6, glitch),
                    (glitch_at + 1e-6 + EDGE, 0)]
    if slow_released:
        en_slow += [(release_at, 0), (release_at + EDGE, slow_release), (1e-3, vdd), (1.2e-3, vdd),
                    (drop_at, slow_drop), (drop_at + EDGE, 0)]

    enable = pwl((0, 0), (200e-6, 0), (200.001e-6, vdd), (400e-6, vdd), (400.001e-6, 0), (600e-6, 0),
                 (600.001e-6, vdd))
    rise, fall = rise_ns * 1e-9, fall_ns * 1e-9
    enlogic = pwl((0, 0), (200e-6 + rise, 0), (200e-6 + rise + EDGE, vdd), (400e-6 + fall, vdd),
                  (400e-6 + fall + EDGE, 0), (600e-6 + rise, 0), (600e-6 + rise + EDGE, vdd))
    load = pwl((0, idd_off_na * 1e-9), (250e-6, idd_off_na * 1e-9), (250.1e-6, idd_on_na * 1e-9))

    good_line = "Vgood good 0 {}"
    lines = [
        f".param vdd={vdd}",
        ".subckt fastpor supply", good_line.format(good_fast) if good_net else "", "Vt t 0 0.3", ".ends",
        ".subckt slowpor supply", good_line.format(good_slow) if good_net else "", "Vt t 0 0.3", ".ends",
        f"VDD vdd 0 {vdd}",
        f"ILOAD vdd 0 {load}",
        f"VEN enin 0 {enable}",
        "REN enin en 1k",
        f"VENL enlogic 0 {enlogic}",
        f"VFAST vfast 0 {pwl((0, 0), (10e-6, vdd))}",
        "Xfast vfast fastpor",
        f"VENF enfast 0 {pwl(*en_fast)}",
        f"VSLOW vslow 0 {pwl((0, 0), (1e-3, vdd), (1.2e-3, vdd), (2.2e-3, 0))}",
        "Xslow vslow slowpor",
        f"VENS enslow 0 {pwl(*en_slow)}",
    ]
    if abort:
        # Give node bad no solution after 1 ms, so the transient stops there
        lines += ["Rbad bad 0 1meg", "Bbad bad 0 I = (time > 1m) * (v(bad) * v(bad) + 1)"]
    return "\n".join(lines)


@pytest.mark.parametrize("vdd, fast_trip, release_us, slow_trip, slow_release, rise_ns, fall_ns", [
    (1.2, 0.9, 20.0, 0.85, 0.95, 300, 700),
    (1.08, 0.8, 14.0, 0.78, 0.98, 700, 300),
])
def test_por_reads_threshold_hold_and_release(tmp_path, vdd, fast_trip, release_us, slow_trip, slow_release,
                                              rise_ns, fall_ns):
    sources = por_sources(vdd=vdd, fast_trip=fast_trip, fast_release_us=release_us, slow_trip=slow_trip,
                          slow_release=slow_release, rise_ns=rise_ns, fall_ns=fall_ns)
    run = run_deck(tmp_path, f"por_{rise_ns}", sources, "blocks/por.sp")
    assert not run.failed
    figures = run.figures
    assert figures["measures_failed"] == 0

    # check the rows' figures
    assert figures["por_low_until_v"] == pytest.approx(slow_release, abs=2e-3)
    assert figures["por_hold_fast_us"] == pytest.approx(release_us + 0.5 - 10 * fast_trip / vdd, abs=0.05)
    assert figures["por_delay_fast_us"] == pytest.approx(release_us + 1 - 10, abs=0.05)

    # check the slow ramp
    assert figures["por_trip_v"] == pytest.approx(slow_trip, abs=2e-3)
    assert figures["por_fall_v"] == pytest.approx(0.7, abs=2e-3)
    assert figures["por_hold_slow_us"] == pytest.approx(1e3 * (slow_release - slow_trip) / vdd, abs=0.1)

    # check the EN delays and the currents
    assert figures["en_rise_ns"] == pytest.approx(rise_ns, abs=2)
    assert figures["en_fall_ns"] == pytest.approx(fall_ns, abs=2)
    assert figures["en_delay_ns"] == pytest.approx(700, abs=2)
    assert figures["idd_off_na"] == pytest.approx(7, rel=1e-3)
    assert figures["idd_on_na"] == pytest.approx(25, rel=1e-3)


def test_por_threshold_takes_the_first_rise(tmp_path):
    run = run_deck(tmp_path, "por_glitch", por_sources(glitch=0.7), "blocks/por.sp")
    assert not run.failed
    assert run.figures["por_low_until_v"] == pytest.approx(0.7, abs=2e-3)


def test_por_release_below_half_the_supply_still_fails_the_row(tmp_path):
    """ENSLOW is timed where it crosses half the final supply, so a release at 0.5 V reads 0.6 V.

    That is still below the threshold row's 0.75 V, so the row's verdict stays right.
    """
    run = run_deck(tmp_path, "por_low", por_sources(slow_trip=0.45, slow_release=0.5), "blocks/por.sp")
    assert not run.failed
    assert run.figures["por_low_until_v"] == pytest.approx(0.6, abs=2e-3)
    assert run.figures["por_low_until_v"] < 0.75


@pytest.mark.parametrize("fault", ["fast_released", "slow_released", "good_net"])
def test_por_without_an_edge_or_a_net_prints_no_figure(tmp_path, fault):
    run = run_deck(tmp_path, f"por_no_{fault}", por_sources(**{fault: False}), "blocks/por.sp")
    assert run.failed
    assert run.figures.get("measures_failed", 1) >= 1
    assert_no_figure(run, POR_FIGURES)


def test_por_stopped_run_prints_no_figure(tmp_path):
    run = run_deck(tmp_path, "por_abort", por_sources(abort=True), "blocks/por.sp")
    assert "stopped early" in run.log
    for name in POR_FIGURES:
        assert name not in run.figures


# Headroom detector

def supply_up_at(volts):
    return 50e-6 + 1e-3 * (volts - 0.85) / 0.45


def supply_down_at(volts):
    return 1.05e-3 + 1e-3 * (1.3 - volts) / 0.6


def headroom_sources(on_v=1.0, off_v=0.9, rises=True, falls=True, tail=True):
    """Known waveforms on the headroom bench's nets.

    Xnull and Xdut are stand-in subcircuits that hold the probed inner nets (tailp, hs, c). The
    tail sits at 0.8 of the supply, so its source-drain voltage is a fifth of the supply. ENLOGIC
    follows the supply from 10 us to 40 us, as a coupled output would, then is low until the supply
    rises through on_v and high until it falls through off_v.
    """
    gate = [(0, 0), (10e-6, 0), (10e-6 + EDGE, 1), (40e-6, 1), (40e-6 + EDGE, 0)]
    if rises:
        gate += [(supply_up_at(on_v), 0), (supply_up_at(on_v) + EDGE, 1)]
        if falls:
            gate += [(supply_down_at(off_v), 1), (supply_down_at(off_v) + EDGE, 0)]
    return "\n".join([
        ".param vdd=1.2",
        ".subckt tailstub supply", "Etail tailp 0 supply 0 0.8" if tail else "", ".ends",
        ".subckt detectorstub supply", "Rhs hs 0 1k", "Rc c 0 1k", ".ends",
        f"VDD vdd 0 {pwl((0, 0), (50e-6, 0.85), (1.05e-3, 1.3), (2.05e-3, 0.7))}",
        "VPOR enpor 0 0",
        "Xnull vdd tailstub",
        "Xdut vdd detectorstub",
        f"VGATE gate 0 {pwl(*gate)}",
        "BEN enlogic 0 V = v(vdd) * v(gate)",
    ])


@pytest.mark.parametrize("on_v, off_v", [(1.0, 0.9), (1.06, 1.12)])
def test_headroom_reads_the_supply_at_release(tmp_path, on_v, off_v):
    run = run_deck(tmp_path, f"headroom_{on_v}", headroom_sources(on_v, off_v), "blocks/headroom.sp")
    assert not run.failed
    assert run.figures["on_vdd_v"] == pytest.approx(on_v, abs=2e-3)
    assert run.figures["on_tail_vsd_mv"] == pytest.approx(200 * on_v, abs=0.5)
    assert run.figures["off_vdd_v"] == pytest.approx(off_v, abs=2e-3)
    assert run.figures["off_tail_vsd_mv"] == pytest.approx(200 * off_v, abs=0.5)


def test_headroom_without_a_release_prints_no_figure(tmp_path):
    run = run_deck(tmp_path, "headroom_stuck", headroom_sources(rises=False), "blocks/headroom.sp")
    assert_no_figure(run, ["on_vdd_v", "on_tail_vsd_mv", "off_vdd_v", "off_tail_vsd_mv"])


def test_headroom_without_a_fall_prints_only_the_release(tmp_path):
    run = run_deck(tmp_path, "headroom_held", headroom_sources(falls=False), "blocks/headroom.sp")
    assert run.figures["on_vdd_v"] == pytest.approx(1.0, abs=2e-3)
    assert_no_figure(run, ["off_vdd_v", "off_tail_vsd_mv"])


def test_headroom_without_the_tail_prints_no_tail_figure(tmp_path):
    run = run_deck(tmp_path, "headroom_no_tail", headroom_sources(tail=False), "blocks/headroom.sp")
    assert_no_figure(run, ["on_tail_vsd_mv", "off_tail_vsd_mv"])


# Nulling stage noise

GM = 2e-6
ROUT = 100e6
RNOUT = 1e6
CP = 50e-15
CN = 1e-12
CC = 1e-12
RCN = 10e6
RS = 20e3
FS = 20e3
CS = 1 / (2 * math.pi * RS * FS)
ALPHA_M = 150
CM = 2e-12
SIGMA_NULL = 2.0e-3
PERIOD = 66.6667e-6
SWEPT_VREF = "pwl(0 0.30 30u 0.30 130u 0.55 330u 0.05 380u 0.30)"
NULL_FIGURES = ["alpha_n", "aux_range_in_pos_mv", "aux_range_in_neg_mv", "aux_range_gate_pos_mv",
                "aux_range_gate_neg_mv", "alpha_n_6sigma_mv", "cn_sampled_uv", "vout_period_uv",
                "vout_mean10_sampled_uv", "vout_mean10_uv"]


def null_sources(alpha=20, sign=-1, pos_mv=4.0, neg_mv=9.0, swept=True, cn_resistance=RCN):
    """Known circuit on the nulling noise bench's sources and probes.

    XDUT is a stand-in subcircuit on the deck's instance name, so v(xdut.vboot) and v(xdut.vcn)
    reach it. C_N is fed from VREF_AUX through a resistor, so the phi2 loop has one pole at
    R (C_N + C_C) and C_N carries that resistor's band-limited kT/C noise. C_C to VIN gives the noise
    analysis an input gain. In phi1 a transconductor gated by PH1 drives NOUT from VIN through an RC
    whose resistor sets the input noise. The bench servo is replaced by a clipped line, so the
    error VIN - VOUT is sign (VREF_AUX - 0.3 V) / alpha between -neg_mv and pos_mv.
    """
    vref = f"dc 0.30 ac 0 {SWEPT_VREF}" if swept else "dc 0.30 ac 0"
    line = f"{sign} * (v(vref) - 0.3) / {alpha}"
    return "\n".join([
        ".subckt nullstub supply vin vout p1 vref nout",
        "Eboot vboot 0 supply 0 0.6",
        f"Rcn vref vcn {cn_resistance}",
        f"Ccn vcn 0 {CN}",
        f"Ccc vin vcn {CC}",
        f"Rs vin g {RS}",
        f"Cs vin g {CS}",
        f"Bgm nout 0 I = {GM} * v(p1) / 1.2 * (v(g) - v(vout))",
        f"Rout nout 0 {ROUT} noisy=0",
        f"Cp nout 0 {CP}",
        ".ends",
        "Vdd vdd 0 1.2",
        f"Vref vref 0 {vref}",
        "Vp1 p1s 0 dc 0 pwl(0 1.2)",
        "Vp2 p2s 0 dc 1.2 pwl(0 0)",
        "Ven ens 0 dc 1.2 pwl(0 0 1u 0 1.002u 1.2)",
        f"Bsrv vins 0 V = 0.2 + (time > 1e-6 ? min({pos_mv}m, max(-{neg_mv}m, {line})) : 0)",
        "Vin vin vins dc 0 ac 0",
        "Vout vout 0 0.2",
        f"Rnout nout noutq {RNOUT} noisy=0",
        "Vnout noutq 0 dc 0.30 ac 0",
        "XDUT vdd vin vout p1s vref nout nullstub",
    ])


def sampled_vout(sampled, tau_m, tau_2, half_period):
    """Period and ten-period rms of VOUT for AR(1) samples through a first-order integrator."""
    a = math.exp(-half_period / tau_m)
    b = math.exp(-half_period / tau_2)
    steps = np.arange(2000)
    response = (1 - a) * (a ** (steps + 1) - b ** (steps + 1)) / (a - b)
    innovation = sampled ** 2 * (1 - b ** 2)
    period = innovation * (1 - a) ** 2 / (a - b) ** 2 * (a ** 2 / (1 - a ** 2) - 2 * a * b / (1 - a * b)
                                                          + b ** 2 / (1 - b ** 2))
    mean10 = innovation * np.sum(np.convolve(response, np.ones(10)) ** 2) / 100
    return math.sqrt(period), math.sqrt(mean10)


@pytest.mark.parametrize("alpha, sign, pos_mv, neg_mv", [(20, -1, 4.0, 9.0), (50, 1, 4.5, 3.0)])
def test_null_noise_reads_slope_and_range(tmp_path, alpha, sign, pos_mv, neg_mv):
    run = run_deck(tmp_path, f"null_{alpha}", null_sources(alpha, sign, pos_mv, neg_mv), "blocks/null_noise.sp")
    assert not run.failed
    figures = run.figures
    assert figures["alpha_n"] == pytest.approx(alpha, rel=1e-3)
    assert figures["aux_range_in_pos_mv"] == pytest.approx(pos_mv, rel=1e-3)
    assert figures["aux_range_in_neg_mv"] == pytest.approx(neg_mv, rel=1e-3)
    assert figures["aux_range_gate_pos_mv"] == pytest.approx(pos_mv * alpha, rel=2e-3)
    assert figures["aux_range_gate_neg_mv"] == pytest.approx(neg_mv * alpha, rel=2e-3)
    assert figures["alpha_n_6sigma_mv"] == pytest.approx(6 * SIGMA_NULL * 1e3 * alpha, rel=1e-3)

    # check the row's margin from the printed figures
    margin = measure.null_noise_figures(tmp_path)["null_aux_margin"]
    assert margin == pytest.approx(min(pos_mv, neg_mv) / (6 * SIGMA_NULL * 1e3), rel=2e-3)


def test_null_noise_reads_the_small_signal_and_noise_figures(tmp_path):
    run = run_deck(tmp_path, "null_small_signal", null_sources(), "blocks/null_noise.sp")
    assert not run.failed
    figures = run.figures
    kt = BOLTZMANN * KELVIN

    # check the phi2 operating point, noise and loop
    capacitance = CN + CC
    corner = 1 / (2 * math.pi * RCN * capacitance)
    band = 2 / math.pi * (math.atan(100e6 / corner) - math.atan(100 / corner))
    vcn_noise = math.sqrt(kt / capacitance * band)
    assert figures["vboot_dc_v"] == pytest.approx(0.72, rel=1e-6)
    assert figures["vcn_noise_uv"] == pytest.approx(vcn_noise * 1e6, rel=0.01)
    assert figures["tau_phi2_us"] == pytest.approx(RCN * capacitance * 1e6, rel=0.01)

    # check the phi1 admittances, read through the 1 MOhm on NOUT
    gm1 = GM / (1 + RNOUT / ROUT)
    assert figures["gm1_us"] == pytest.approx(gm1 * 1e6, rel=1e-3)
    assert figures["cp_ff"] == pytest.approx(CP * 1e15, rel=1e-3)
    assert figures["nout_gain_db"] == pytest.approx(20 * math.log10(gm1 * ROUT), abs=0.01)
    assert figures["q_share_fc"] == pytest.approx(CP * 1e15 * 0.1, rel=1e-3)
    assert figures["share_offset_uv"] == pytest.approx(2 * CP * 0.1 / (gm1 * PERIOD) * 1e6, rel=1e-3)

    # check the phi1 input noise at both frequencies
    def density(frequency):
        return math.sqrt(4 * kt * RS / (1 + (frequency / FS) ** 2)) * 1e9

    assert figures["en_phi1_1k_nv"] == pytest.approx(density(1e3), rel=0.01)
    assert figures["en_phi1_50k_nv"] == pytest.approx(density(50e3), rel=0.01)

    # check the sampled noise carried to VOUT
    sampled = vcn_noise * 1e6 / 20
    tau_m = ALPHA_M * CM / gm1
    period, mean10 = sampled_vout(sampled, tau_m, RCN * capacitance, PERIOD / 2)
    phi1 = density(50e3) * 1e-3 / math.sqrt(2 * 10 * PERIOD / 2)
    assert figures["cn_sampled_uv"] == pytest.approx(sampled, rel=0.01)
    assert figures["tau_m_us"] == pytest.approx(tau_m * 1e6, rel=1e-3)
    assert figures["vout_period_uv"] == pytest.approx(period, rel=0.01)
    assert figures["vout_mean10_sampled_uv"] == pytest.approx(mean10, rel=0.01)
    assert figures["vout_mean10_phi1_uv"] == pytest.approx(phi1, rel=0.01)
    assert figures["vout_mean10_uv"] == pytest.approx(math.hypot(mean10, phi1), rel=0.01)


def test_null_noise_without_a_sweep_prints_no_figure(tmp_path):
    run = run_deck(tmp_path, "null_flat", null_sources(swept=False), "blocks/null_noise.sp")
    assert_no_figure(run, NULL_FIGURES)
    with pytest.raises(measure.MeasureError):
        measure.null_noise_figures(tmp_path)


def test_null_noise_with_the_loop_above_the_sweep_prints_no_estimate(tmp_path):
    run = run_deck(tmp_path, "null_wide", null_sources(cn_resistance=100), "blocks/null_noise.sp")
    assert_no_figure(run, ["tau_phi2_us", "vout_period_uv", "vout_mean10_sampled_uv", "vout_mean10_uv"])


def test_null_noise_refuses_a_slope_window_that_clips(tmp_path):
    """A pair that clips at 0.5 mV, with a true alpha_n of 20, reads 40 from the window."""
    run = run_deck(tmp_path, "null_clipped", null_sources(pos_mv=0.5, neg_mv=0.5), "blocks/null_noise.sp")
    assert_no_figure(run, ["alpha_n", "aux_range_gate_pos_mv", "aux_range_gate_neg_mv", "cn_sampled_uv"])
