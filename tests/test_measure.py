"""Known-answer tests of the bench measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PERIOD = measure.PERIOD


def write_table(path, columns):
    """Write columns the way ngspice wrdata does with a single scale and names."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def wake_waveforms(offset, settle_at, en_at=20e-6, stop=2.1e-3, vin=0.35, kick=16e-3, ready_at=680e-6,
                   refreshed=True, code=37):
    """A wake-up run: VIN is kicked at EN and refreshed at READY, and VOUT settles at a known time."""
    time = np.linspace(0, stop, 42001)
    vdd = np.full_like(time, 1.2)
    en = np.where(time > en_at, 1.2, 0.0)
    ready = np.where(time > en_at + ready_at, 1.2, 0.0)
    kicked = (time > en_at + 5e-6) & ((time < en_at + ready_at + 5e-6) | (not refreshed))
    vin_wave = vin + np.where(kicked, kick, 0.0)
    # Error of 1 mV until the settling instant, then the offset alone
    vout = vin_wave + offset + np.where(time < settle_at, 1e-3, 0.0)
    sense = np.where(time > en_at + 200e-6, 1.2, 0.0)
    hold = np.where(time > en_at + 640e-6, 0.0, 1.2)
    return {"time": time, "vdd": vdd, "en": en, "vin": vin_wave, "vout": vout, "sense": sense, "hold": hold,
            "ready": ready, "ref": np.full_like(time, vin),
            "vpump": 2.2 - 0.1 * (np.sin(2 * np.pi * 98e3 * time) > 0.9),
            **code_lines(code, time, en_at + ready_at)}


def code_lines(code, time, settled_at):
    """Six trim bit lines that hold a given code from a given instant, and code 32 before."""
    return {f"trim{bit}": np.where(time < settled_at, 1.2 * (bit == 5), 1.2 * ((code >> bit) & 1)) for bit in range(6)}


def test_wakeup_known_answer(tmp_path):
    wave = wake_waveforms(offset=30e-6, settle_at=800e-6)
    write_table(tmp_path / "wakeup.txt", wave)
    table = measure.read_table(tmp_path / "wakeup.txt", measure.WAKEUP_NAMES)
    figures = measure.wakeup_figures(table)
    assert figures["offset_uv"] == pytest.approx(30, abs=0.5)
    # Periods end at the refresh's end, 710 us, and every period after it; the 1 mV error ends at
    # 800 us, inside the second period after the refresh
    assert figures["wakeup_us"] == pytest.approx(690 + 2 * PERIOD * 1e6, abs=1)
    assert figures["sense_us"] == pytest.approx(200, abs=1)
    assert figures["release_us"] == pytest.approx(640, abs=1)
    assert figures["ready_us"] == pytest.approx(680, abs=1)
    assert figures["vin_shift_uv"] == pytest.approx(16000, abs=1)
    assert figures["vin_error_uv"] == pytest.approx(0, abs=0.5)
    assert figures["ref_error_uv"] == pytest.approx(30, abs=0.5)
    assert figures["vpump_min_v"] == pytest.approx(2.1, abs=1e-9)
    assert figures["trim_code"] == 37


def test_wakeup_without_refresh_shows_the_kick():
    wave = wake_waveforms(offset=-30e-6, settle_at=800e-6, kick=-5e-3, refreshed=False)
    figures = measure.wakeup_figures(wave)
    assert figures["offset_uv"] == pytest.approx(-30, abs=0.5)
    assert figures["vin_shift_uv"] == pytest.approx(-5000, abs=1)
    assert figures["vin_error_uv"] == pytest.approx(-5000, abs=1)
    assert figures["ref_error_uv"] == pytest.approx(-5030, abs=1)


def test_wakeup_ends_with_the_refresh_when_settled_before_ready():
    figures = measure.wakeup_figures(wake_waveforms(offset=30e-6, settle_at=600e-6, ready_at=680e-6))
    # EN at 20 us, READY at 700 us and a 10 us refresh
    assert figures["wakeup_us"] == pytest.approx(690, abs=1)


def test_period_means_place_a_period_end_at_the_anchor():
    time = np.linspace(0, 10 * PERIOD, 10001)
    value = np.where(time < 3.3 * PERIOD, 1.0, 0.0)
    ends, means = measure.period_means(time, value, anchor=3.3 * PERIOD)
    assert np.any(np.isclose(ends, 3.3 * PERIOD))
    assert ends[0] == pytest.approx(1.3 * PERIOD)
    assert ends[-1] <= time[-1]
    assert means[np.isclose(ends, 3.3 * PERIOD)][0] == pytest.approx(1.0, abs=1e-3)
    assert means[np.isclose(ends, 4.3 * PERIOD)][0] == pytest.approx(0.0, abs=1e-3)


def test_ready_error_after_and_before_settling():
    # Settled 100 us before READY: the period before READY holds the final offset
    settled = measure.wakeup_figures(wake_waveforms(offset=30e-6, settle_at=600e-6, ready_at=680e-6))
    assert settled["ready_error_uv"] == pytest.approx(0, abs=0.5)
    # Still 1 mV off until after READY: the whole error shows, with its sign
    early = measure.wakeup_figures(wake_waveforms(offset=30e-6, settle_at=800e-6, ready_at=680e-6))
    assert early["ready_error_uv"] == pytest.approx(1000, abs=1)
    wave = wake_waveforms(offset=30e-6, settle_at=800e-6, ready_at=680e-6)
    wave["vout"] = wave["vout"] - 2e-3 * (wave["time"] < 800e-6)
    assert measure.wakeup_figures(wave)["ready_error_uv"] == pytest.approx(-1000, abs=1)


def test_trim_code_reads_each_bit_in_its_place():
    assert measure.wakeup_figures(wake_waveforms(0, 700e-6, code=1))["trim_code"] == 1
    assert measure.wakeup_figures(wake_waveforms(0, 700e-6, code=32))["trim_code"] == 32
    assert measure.wakeup_figures(wake_waveforms(0, 700e-6, code=62))["trim_code"] == 62


def test_trim_code_between_levels_fails():
    wave = wake_waveforms(0, 700e-6)
    wave["trim3"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(measure.MeasureError):
        measure.wakeup_figures(wave)


def test_wakeup_late_ready_fails():
    wave = wake_waveforms(offset=0, settle_at=800e-6, ready_at=1.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.wakeup_figures(wave)


def test_wakeup_without_ready_fails():
    wave = wake_waveforms(offset=0, settle_at=800e-6)
    wave["ready"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        measure.wakeup_figures(wave)


def test_wakeup_offset_sign():
    wave = wake_waveforms(offset=-30e-6, settle_at=700e-6)
    figures = measure.wakeup_figures(wave)
    assert figures["offset_uv"] == pytest.approx(-30, abs=0.5)


def test_wakeup_still_moving_fails():
    wave = wake_waveforms(offset=0, settle_at=0)
    wave["vout"] = wave["vout"] + 1e-3 * wave["time"] / wave["time"][-1]
    with pytest.raises(measure.MeasureError):
        measure.wakeup_figures(wave)


def test_wakeup_never_moving_fails():
    wave = wake_waveforms(offset=0, settle_at=0, kick=0)
    with pytest.raises(measure.MeasureError):
        measure.wakeup_figures(wave)


def test_settling_takes_the_last_exit():
    time = np.linspace(0, 1e-3, 10001)
    # Leaves the band twice: the answer is the second exit
    value = np.where((time < 200e-6) | ((time > 500e-6) & (time < 600e-6)), 1e-3, 0.0)
    assert measure.settling_time(time, value, 0.0, 100e-6) == pytest.approx(600e-6, abs=0.2e-6)


def test_settled_period_ignores_ripple_but_not_drift():
    time = np.linspace(0, 20 * PERIOD, 200001)
    # A 300 uV spike at every period start is ripple, and its period mean stays in the band
    spikes = np.where((time % PERIOD) < 0.01 * PERIOD, -300e-6, 0.0)
    drift = np.where(time < 5.5 * PERIOD, 2e-3, 0.0)
    end = measure.settled_period_end(time, spikes + drift, 0.0, 100e-6)
    assert end == pytest.approx(6 * PERIOD, rel=1e-3)
    late = np.where(time < 12.2 * PERIOD, 2e-3, 0.0)
    assert measure.settled_period_end(time, spikes + late, 0.0, 100e-6) == pytest.approx(13 * PERIOD, rel=1e-3)


def test_window_mean_weights_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    # Piecewise linear: 1 over the first second, ramp, then 3
    expected = (1.0 * 1.0 + 0.1 * 2.0 + 2.9 * 3.0) / 4.0
    assert measure.window_mean(time, value, 0.0, 4.0) == pytest.approx(expected)


def test_crossing_directions():
    time = np.linspace(0, 1, 101)
    value = np.where(time < 0.3, 0.0, 1.0) - np.where(time > 0.7, 1.0, 0.0)
    assert measure.crossing(time, value, 0.5, rising=True) == pytest.approx(0.295, abs=0.01)
    assert measure.crossing(time, value, 0.5, rising=False) == pytest.approx(0.705, abs=0.01)


def test_droop_current_sign_and_size():
    time = np.linspace(0, 2e-3, 2001)
    # 2 pA out of 10 pF lowers the voltage by 0.2 V/s
    vin = 0.35 - 0.2 * time
    current = measure.droop_current(time, vin, 1e-3, 1e-3 + 10 * PERIOD)
    assert current == pytest.approx(2e-12, rel=1e-3)
    rising = 0.35 + 0.2 * time
    assert measure.droop_current(time, rising, 1e-3, 1e-3 + 10 * PERIOD) == pytest.approx(-2e-12, rel=1e-3)


def iin_waveforms(current, release_at=167.2e-6, stop=1.187e-3, loop_error=-12e-6):
    """An input-current run: the hold capacitor droops at a known current after its refresh ends."""
    time = np.linspace(0, stop, 11871)
    vin = 0.35 - current / measure.HOLD_CAPACITANCE * np.clip(time - 7.25 * measure.PERIOD, 0, None)
    # S1's gate pulses to VBOOT in the first half of each period
    vboot = np.full_like(time, 0.95)
    g1 = np.where((time % measure.PERIOD) < 0.5 * measure.PERIOD, vboot, 0.0)
    return {"time": time, "vdd": np.full_like(time, 1.2), "vin": vin, "vout": vin + loop_error,
            "hold": np.where(time < release_at, 1.2, 0.0), "vboot": vboot, "g1": g1}


def test_iin_known_answer_in_both_signs():
    figures = measure.iin_figures(iin_waveforms(3e-12))
    assert figures["iin_signed_pa"] == pytest.approx(3, rel=1e-3)
    assert figures["iin_pa"] == pytest.approx(3, rel=1e-3)
    figures = measure.iin_figures(iin_waveforms(-1.5e-12))
    assert figures["iin_signed_pa"] == pytest.approx(-1.5, rel=1e-3)
    assert figures["iin_pa"] == pytest.approx(1.5, rel=1e-3)


def test_iin_loop_error_sign():
    assert measure.iin_figures(iin_waveforms(1e-12, loop_error=-12e-6))["loop_error_uv"] == pytest.approx(-12, abs=1e-3)
    assert measure.iin_figures(iin_waveforms(1e-12, loop_error=30e-6))["loop_error_uv"] == pytest.approx(30, abs=1e-3)


def test_iin_bootstrap_levels():
    figures = measure.iin_figures(iin_waveforms(3e-12))
    assert figures["vboot_v"] == pytest.approx(0.95, abs=1e-6)
    # VIN is 0.35 V less the droop at the end of the window, so S1 sees just over 0.6 V
    assert figures["s1_vgs_max_v"] == pytest.approx(0.6, abs=1e-3)


def test_iin_late_release_fails():
    with pytest.raises(measure.MeasureError):
        measure.iin_figures(iin_waveforms(1e-12, release_at=3.0 * measure.PERIOD))


def test_iin_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.iin_figures(iin_waveforms(1e-12, stop=1.1e-3))


def test_iin_missing_hold_edge_fails():
    wave = iin_waveforms(1e-12)
    wave["hold"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.iin_figures(wave)


def supply_wave(step=-0.12, vin_move=-600e-6, step_at=1.5e-3, stop=1.6e-3):
    """A supply run: EN at 100 us, trim done at 850 us, a supply step that moves VIN by a known amount."""
    time = np.linspace(0, stop, 16001)
    en_at = 100e-6
    current = np.where(time < en_at, 20e-9, 15e-6)
    vdd = 1.2 + step * np.clip((time - step_at) / 5e-6, 0, 1)
    vin = 0.35 + vin_move * (time > step_at + 2e-6)
    return {"time": time, "vdd": vdd, "en": np.where(time > en_at, 1.2, 0.0), "idd": current,
            "hold": np.where(time > 850e-6, 0.0, 1.2), "vin": vin}


def test_supply_figures():
    figures = measure.supply_figures(supply_wave())
    assert figures["idd_pd_na"] == pytest.approx(20, rel=1e-3)
    assert figures["idd_active_ua"] == pytest.approx(15, rel=1e-3)
    assert figures["vin_step_signed_uv"] == pytest.approx(-600, rel=1e-3)
    assert figures["vin_step_uv"] == pytest.approx(600, rel=1e-3)


def test_supply_step_is_scaled_to_120_mv_in_both_directions():
    down = measure.supply_figures(supply_wave(step=-0.24, vin_move=-400e-6))
    up = measure.supply_figures(supply_wave(step=0.06, vin_move=100e-6))
    assert down["vin_step_signed_uv"] == pytest.approx(-200, rel=1e-3)
    assert up["vin_step_signed_uv"] == pytest.approx(200, rel=1e-3)


def test_supply_without_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(supply_wave(step=0.0))


def test_supply_step_too_close_to_the_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(supply_wave(step_at=1.55e-3))


def two_pole_loop(gain, first, second, frequency):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_two_poles():
    frequency = np.logspace(1, 8, 141)
    # Poles far apart: unity near gain times the first pole, margin from the second
    loop = two_pole_loop(1e4, 40.0, 1e6, frequency)
    unity, margin = measure.phase_margin(frequency, loop)
    expected_unity = 4e5 / math.sqrt(1 + (4e5 / 1e6) ** 2) ** 1
    assert unity == pytest.approx(expected_unity, rel=0.05)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 1e6)), abs=1)


def test_phase_margin_closer_pole_is_worse():
    frequency = np.logspace(1, 8, 141)
    _, wide = measure.phase_margin(frequency, two_pole_loop(1e4, 40.0, 2e6, frequency))
    _, narrow = measure.phase_margin(frequency, two_pole_loop(1e4, 40.0, 2e5, frequency))
    assert wide > narrow + 20


def test_phase_margin_never_unity_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(1e4, 1e6, 1e7, frequency))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["vdd"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time vdd en\n0 1.2 0\n1e-6 1.2 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["vdd", "en"])


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time vdd vout\n0 1.2 0\n1e-6 1.2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["vdd", "en"])


def test_command_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wakeup"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_trim_range_takes_the_worse_side_in_both_orders():
    assert measure.smaller_magnitude(-10.4, 9.1) == pytest.approx(9.1)
    assert measure.smaller_magnitude(9.1, -10.4) == pytest.approx(9.1)
    assert measure.smaller_magnitude(-9.1, 10.4) == pytest.approx(9.1)


def test_trim_range_one_sided_fails():
    with pytest.raises(measure.MeasureError):
        measure.smaller_magnitude(4.0, 9.0)


DRIFT_LINES = "drift_low_mv = -0.9\ndrift_high_mv = 0.6\nhot_step_mv = 0.35\nhot_aux_low_mv = -1.3\nhot_aux_high_mv = 1.6\n"


def test_trim_figures_from_log(tmp_path):
    (tmp_path / "run.log").write_text("trim_low_mv = -10.36\ntrim_high_mv = 10.03\naux_low_mv = -1.3\naux_high_mv = 1.5\n"
                                      + DRIFT_LINES)
    figures = measure.trim_figures(tmp_path)
    assert figures["range_mv"] == pytest.approx(10.03)
    assert figures["aux_range_mv"] == pytest.approx(1.3)
    # 1.3 mV of range less 0.9 mV of drift leaves 0.4 mV, a little over one 0.35 mV step
    assert figures["drift_margin_steps"] == pytest.approx(0.4 / 0.35)


def test_drift_margin_takes_the_worse_sides_in_both_orders():
    printed = {"drift_low_mv": -0.9, "drift_high_mv": 0.6, "hot_step_mv": 0.35, "hot_aux_low_mv": -1.3,
               "hot_aux_high_mv": 1.6}
    swapped = dict(printed, drift_low_mv=-0.6, drift_high_mv=0.9, hot_aux_low_mv=-1.6, hot_aux_high_mv=1.3)
    assert measure.drift_margin_steps(printed) == pytest.approx(0.4 / 0.35)
    assert measure.drift_margin_steps(swapped) == pytest.approx(0.4 / 0.35)
    # A drift larger than the range leaves a negative margin
    assert measure.drift_margin_steps(dict(printed, drift_low_mv=-2.0)) == pytest.approx(-0.7 / 0.35)


def test_drift_margin_bad_step_fails():
    printed = {"drift_low_mv": -0.9, "drift_high_mv": 0.6, "hot_step_mv": -0.35, "hot_aux_low_mv": -1.3,
               "hot_aux_high_mv": 1.6}
    with pytest.raises(measure.MeasureError):
        measure.drift_margin_steps(printed)


def test_trim_figures_missing_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("trim_low_mv = -10.36\ntrim_high_mv = 10.03\naux_low_mv = -1.3\n")
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(tmp_path)


def test_trim_figures_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("trim_low_mv = -10.36\ntrim_high_mv = lots\naux_low_mv = -1.3\naux_high_mv = 1.5\n"
                                      + DRIFT_LINES)
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(tmp_path)


def write_loop(path, frequency, loop):
    lines = ["frequency loop loop"] + [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, loop)]
    path.write_text("\n".join(lines) + "\n")


def test_pm_figures_from_tables(tmp_path):
    frequency = np.logspace(1, 8, 141)
    write_loop(tmp_path / "pm_phi1.txt", frequency, two_pole_loop(1e4, 40.0, 1e6, frequency))
    write_loop(tmp_path / "pm_phi2.txt", frequency, two_pole_loop(1e4, 40.0, 2e5, frequency))
    figures = measure.pm_figures(tmp_path)
    assert figures["pm_phi1_deg"] > figures["pm_phi2_deg"] + 20
    assert figures["ugf_phi1_khz"] == pytest.approx(371, rel=0.05)


def test_pm_figures_missing_phase_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    write_loop(tmp_path / "pm_phi1.txt", frequency, two_pole_loop(1e4, 40.0, 1e6, frequency))
    with pytest.raises(measure.MeasureError):
        measure.pm_figures(tmp_path)


def test_phase_margin_takes_the_last_crossing():
    frequency = np.logspace(1, 8, 281)
    s_plane = 2j * math.pi * frequency
    # A deep notch dips the gain below unity near 2 kHz, well below the main crossover
    centre = 2 * math.pi * 2e3
    notch = (s_plane ** 2 + 0.002 * centre * s_plane + centre ** 2) / (s_plane ** 2 + 2 * centre * s_plane + centre ** 2)
    loop = two_pole_loop(1e4, 40.0, 1e6, frequency) * notch
    assert np.abs(loop[(frequency > 1e3) & (frequency < 3e3)]).min() < 1
    unity, margin = measure.phase_margin(frequency, loop)
    assert unity > 1e5
    assert 0 < margin < 90


def test_null_aux_margin_takes_the_worse_side_in_both_orders(tmp_path):
    (tmp_path / "run.log").write_text("aux_range_gate_pos_mv = 196\naux_range_gate_neg_mv = 140\nalpha_n_6sigma_mv = 70\n")
    assert measure.null_noise_figures(tmp_path)["null_aux_margin"] == pytest.approx(2.0)
    (tmp_path / "run.log").write_text("aux_range_gate_pos_mv = 140\naux_range_gate_neg_mv = 196\nalpha_n_6sigma_mv = 140\n")
    assert measure.null_noise_figures(tmp_path)["null_aux_margin"] == pytest.approx(1.0)


def test_null_aux_margin_missing_or_garbled_fails(tmp_path):
    (tmp_path / "run.log").write_text("aux_range_gate_pos_mv = 196\nalpha_n_6sigma_mv = 70\n")
    with pytest.raises(measure.MeasureError):
        measure.null_noise_figures(tmp_path)
    (tmp_path / "run.log").write_text("aux_range_gate_pos_mv = 196\naux_range_gate_neg_mv = wide\nalpha_n_6sigma_mv = 70\n")
    with pytest.raises(measure.MeasureError):
        measure.null_noise_figures(tmp_path)
