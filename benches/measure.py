#!/usr/bin/env python3
"""Figures of the azbuf benches from the waveforms that each deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 15e3
SETTLE_BAND = 100e-6
HOLD_CAPACITANCE = 10e-12
REFRESH_TIME = 10e-6
# Droop window of the input-current bench, a quarter period after its refresh ends, and the
# periods that the loop needs after its release to settle before it
IIN_WINDOW_START = 7.75 * PERIOD
IIN_SETTLE_PERIODS = 5


WAKEUP_NAMES = ["vdd", "en", "vin", "vout", "sense", "hold", "ready", "ref", "vpump",
                "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]


class MeasureError(Exception):
    """A waveform is missing, garbled or does not contain the event sought."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise MeasureError(f"{path}: columns {header[1:]} are not {list(names)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a number in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale is not increasing")
    return {name: data[:, k] for k, name in enumerate([header[0]] + list(names))}


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def value_at(time, value, instant):
    """Waveform value at one instant, by linear interpolation."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.6g} s lies outside the run")
    return float(np.interp(instant, time, value))


def crossing(time, value, level, rising, after=0.0):
    """First instant after a given time at which a waveform crosses a level in one direction."""
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for k in edges:
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if instant >= after:
            return float(instant)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} after {after:.6g} s")


def settling_time(time, value, final, band):
    """Last instant at which a waveform is outside a band around its final value."""
    outside = np.abs(value - final) > band
    if not outside.any():
        raise MeasureError("the waveform never leaves the band, so there is no settling to measure")
    if outside[-1]:
        raise MeasureError("the waveform is still outside the band at the end of the run")
    k = np.nonzero(outside)[0][-1]
    t0, t1 = time[k], time[k + 1]
    e0, e1 = abs(value[k] - final), abs(value[k + 1] - final)
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def period_means(time, value, period=PERIOD, anchor=None):
    """Mean of a waveform over each whole clock period of the run, with the period ends.

    The periods start at the beginning of the run, or are placed so that one of them ends at
    the anchor instant."""
    first = time[0] + period
    if anchor is not None:
        first = anchor - period * math.floor((anchor - time[0]) / period - 1 + 1e-9)
    count = int(math.floor((time[-1] - first) / period + 1e-6)) + 1
    ends = first + period * np.arange(count)
    means = np.array([window_mean(time, value, end - period, end) for end in ends])
    return ends, means


def settled_period_end(time, value, final, band, period=PERIOD, anchor=None):
    """End of the last clock period whose mean lies outside a band around the final value.

    The output is averaged over each period, because the switching steps at the phase edges
    are ripple of the settled output, not settling."""
    ends, means = period_means(time, value, period, anchor)
    outside = np.abs(means - final) > band
    if not outside.any():
        raise MeasureError("no period mean leaves the band, so there is no settling to measure")
    if outside[-1]:
        raise MeasureError("the last period mean is still outside the band")
    return float(ends[np.nonzero(outside)[0][-1]])


def final_code(wave, vdd):
    """Trim code that the sequencer holds at the end of the run, from its six bit lines."""
    code = 0
    for bit in range(6):
        level = wave[f"trim{bit}"][-1]
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError(f"trim bit {bit} ends at {level:.3g} V, neither low nor high")
        code += (level > vdd / 2) << bit
    return code


def wakeup_figures(wave):
    """Offset over the last ten periods, wake-up time and the wake-up events.

    The bench refreshes the hold capacitor from the reference when READY rises, so VIN
    before READY shows the wake-up's kick and VIN after it the refreshed reference."""
    time = wave["time"]
    vdd = wave["vdd"][-1]
    t_en = crossing(time, wave["en"], vdd / 2, rising=True)
    stop = time[-1]
    start = stop - 10 * PERIOD
    t_ready = crossing(time, wave["ready"], vdd / 2, rising=True, after=t_en)
    if t_ready + REFRESH_TIME >= start:
        raise MeasureError(f"READY rose at {t_ready * 1e6:.1f} us, too late for a refresh before the offset window")
    offset = window_mean(time, wave["vout"] - wave["vin"], start, stop)
    final = window_mean(time, wave["vout"], start, stop)
    # Place a period end at the end of the refresh, because the refresh itself moves VOUT by the kick
    t_settled = settled_period_end(time, wave["vout"], final, SETTLE_BAND, anchor=t_ready + REFRESH_TIME)
    t_sense = crossing(time, wave["sense"], vdd / 2, rising=True, after=t_en)
    t_release = crossing(time, wave["hold"], vdd / 2, rising=False, after=t_en)
    shift = value_at(time, wave["vin"], t_ready) - value_at(time, wave["vin"], t_en)
    vin_error = window_mean(time, wave["vin"] - wave["ref"], start, stop)
    ref_error = window_mean(time, wave["vout"] - wave["ref"], start, stop)
    settled_error = window_mean(time, wave["vout"] - wave["vin"], t_ready - PERIOD, t_ready)
    window = time >= start
    ripple = np.max(np.abs(wave["vout"][window] - final))
    vpump_min = np.min(wave["vpump"][window])
    return {
        "offset_uv": offset * 1e6,
        "wakeup_us": (t_settled - t_en) * 1e6,
        "sense_us": (t_sense - t_en) * 1e6,
        "release_us": (t_release - t_en) * 1e6,
        "ready_us": (t_ready - t_en) * 1e6,
        "ready_error_uv": (settled_error - offset) * 1e6,
        "vin_shift_uv": shift * 1e6,
        "vin_error_uv": vin_error * 1e6,
        "ref_error_uv": ref_error * 1e6,
        "vout_ripple_uv": ripple * 1e6,
        "vpump_min_v": float(vpump_min),
        "trim_code": final_code(wave, vdd),
    }


def droop_current(time, vin, first, last, capacitance=HOLD_CAPACITANCE):
    """Current drawn from the hold capacitor between two instants, positive when it discharges."""
    return capacitance * (value_at(time, vin, first) - value_at(time, vin, last)) / (last - first)


def iin_figures(wave):
    """Input current from the hold capacitor droop over ten periods in steady state."""
    time = wave["time"]
    vdd = wave["vdd"][-1]
    t_release = crossing(time, wave["hold"], vdd / 2, rising=False)
    first = IIN_WINDOW_START
    last = first + 10 * PERIOD
    if t_release + IIN_SETTLE_PERIODS * PERIOD > first:
        raise MeasureError(f"the loop was released at {t_release * 1e6:.1f} us, too late to settle before the droop window")
    if time[-1] < last:
        raise MeasureError(f"the run ended at {time[-1] * 1e6:.1f} us, before the droop window closed")
    current = droop_current(time, wave["vin"], first, last)
    window = (time >= first) & (time <= last)
    return {"iin_signed_pa": current * 1e12, "iin_pa": abs(current) * 1e12,
            "loop_error_uv": window_mean(time, wave["vout"] - wave["vin"], first, last) * 1e6,
            "vboot_v": window_mean(time, wave["vboot"], first, last),
            "s1_vgs_max_v": float(np.max(wave["g1"][window] - wave["vin"][window]))}


def track_figures(wave, step_at=13.25 * PERIOD):
    """Mean error over ten periods from 0.5 ms after the input step."""
    time = wave["time"]
    vdd = wave["vdd"][-1]
    t_release = crossing(time, wave["hold"], vdd / 2, rising=False)
    if t_release >= step_at:
        raise MeasureError("the trim had not finished before the step")
    start = step_at + 0.5e-3
    error = window_mean(time, wave["vout"] - wave["vin"], start, start + 10 * PERIOD)
    return {"error_uv": error * 1e6}


def supply_figures(wave):
    """Mean supply current with EN low and over whole periods after the trim, and VIN's move at a supply step.

    The supply steps once, after the active window. VIN is averaged over the period before the step
    and over the last period of the run, and its move is scaled to a step of 120 mV."""
    time = wave["time"]
    vdd = wave["vdd"]
    current = wave["idd"]
    t_en = crossing(time, wave["en"], vdd[-1] / 2, rising=True)
    nominal = value_at(time, vdd, t_en)
    t_release = crossing(time, wave["hold"], nominal / 2, rising=False, after=t_en)
    final = vdd[-1]
    if abs(final - nominal) < 0.05:
        raise MeasureError(f"the supply did not step after the trim ({nominal:.4g} V to {final:.4g} V)")
    t_step = crossing(time, vdd, (nominal + final) / 2, rising=final > nominal, after=t_release)
    stop = t_step - 5e-6
    start = stop - 9 * PERIOD
    if t_release >= start:
        raise MeasureError("the trim had not finished before the averaging window")
    if time[-1] - t_step < PERIOD + 5e-6:
        raise MeasureError("the run ends less than a period after the supply step")
    powered_down = window_mean(time, current, 0.3 * t_en, 0.9 * t_en)
    active = window_mean(time, current, start, stop)
    before = window_mean(time, wave["vin"], stop - PERIOD, stop)
    after = window_mean(time, wave["vin"], time[-1] - PERIOD, time[-1])
    move = (after - before) * 0.12 / abs(final - nominal)
    return {"idd_pd_na": abs(powered_down) * 1e9, "idd_active_ua": abs(active) * 1e6,
            "vin_step_signed_uv": move * 1e6, "vin_step_uv": abs(move) * 1e6}


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a complex loop gain."""
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    # Take the last crossing, the crossover of the main loop, past any dip of the slow loop
    k = below[-1]
    x0, x1 = math.log(frequency[k]), math.log(frequency[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    fraction = -y0 / (y1 - y0)
    unity = math.exp(x0 + fraction * (x1 - x0))
    phase0, phase1 = np.unwrap(np.angle(loop[k:k + 2]))
    phase_at = math.degrees(phase0 + fraction * (phase1 - phase0))
    # Count the lag of a negative-feedback loop from 0 down to -360 degrees
    phase_at = (phase_at + 360.0) % 360.0 - 360.0
    return unity, 180 + phase_at


def pm_figures(folder):
    """Phase margins in both phases from the two loop-gain tables."""
    figures = {}
    for name in ("phi1", "phi2"):
        table = read_ac(Path(folder) / f"pm_{name}.txt")
        unity, margin = phase_margin(table["frequency"], table["loop"])
        figures[f"ugf_{name}_khz"] = unity / 1e3
        figures[f"pm_{name}_deg"] = margin
    return figures


def read_ac(path):
    """Read a complex loop gain written by wrdata: frequency, real part, imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != ["frequency", "loop", "loop"]:
        raise MeasureError(f"{path}: columns {header} are not frequency and loop")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected three finite columns")
    return {"frequency": data[:, 0], "loop": data[:, 1] + 1j * data[:, 2]}


def read_figures(path, names):
    """Figures that a deck printed as 'name = number' in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable figure in '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found


def smaller_magnitude(first, second):
    """Smaller magnitude of two shifts that must have opposite signs."""
    if first * second >= 0:
        raise MeasureError(f"shifts {first:.6g} and {second:.6g} do not lie on both sides")
    return min(abs(first), abs(second))


def drift_margin_steps(printed):
    """Auxiliary range at 70 C left over by the drift of a full-scale trim made at 0 C, in trim steps."""
    if printed["hot_step_mv"] <= 0:
        raise MeasureError(f"trim step of {printed['hot_step_mv']:.6g} mV at 70 C is not positive")
    hot_range = smaller_magnitude(printed["hot_aux_low_mv"], printed["hot_aux_high_mv"])
    drift = max(abs(printed["drift_low_mv"]), abs(printed["drift_high_mv"]))
    return (hot_range - drift) / printed["hot_step_mv"]


def trim_figures(folder):
    """Trim range, auxiliary correction range and the trim's drift, each the worse side."""
    names = ["trim_low_mv", "trim_high_mv", "aux_low_mv", "aux_high_mv", "drift_low_mv", "drift_high_mv",
             "hot_step_mv", "hot_aux_low_mv", "hot_aux_high_mv"]
    printed = read_figures(Path(folder) / "run.log", names)
    return {
        "range_mv": smaller_magnitude(printed["trim_low_mv"], printed["trim_high_mv"]),
        "aux_range_mv": smaller_magnitude(printed["aux_low_mv"], printed["aux_high_mv"]),
        "drift_margin_steps": drift_margin_steps(printed),
    }


def null_noise_figures(folder):
    """Own auxiliary pair's range at its gate, the worse side, against alpha_n times the stage's 6-sigma offset."""
    printed = read_figures(Path(folder) / "run.log", ["aux_range_gate_pos_mv", "aux_range_gate_neg_mv",
                                                      "alpha_n_6sigma_mv"])
    if printed["alpha_n_6sigma_mv"] <= 0:
        raise MeasureError(f"alpha_n times the 6-sigma offset is {printed['alpha_n_6sigma_mv']:.6g} mV, not positive")
    worse = min(printed["aux_range_gate_pos_mv"], printed["aux_range_gate_neg_mv"])
    if worse <= 0:
        raise MeasureError(f"the own pair's range of {worse:.6g} mV on its worse side is not positive")
    return {"null_aux_margin": worse / printed["alpha_n_6sigma_mv"]}


BENCHES = {
    "wakeup": (WAKEUP_NAMES, wakeup_figures),
    "iin": (["vdd", "vin", "vout", "hold", "vboot", "g1"], iin_figures),
    "track": (["vdd", "vin", "vout", "hold"], track_figures),
    "supply": (["vdd", "en", "idd", "hold", "vin"], supply_figures),
}


def main(argv):
    folder_benches = {"pm": pm_figures, "trim": trim_figures, "null_noise": null_noise_figures}
    if len(argv) != 2 or argv[1] not in list(BENCHES) + list(folder_benches):
        print(f"usage: measure.py {{{'|'.join(list(BENCHES) + list(folder_benches))}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench in folder_benches:
            figures = folder_benches[bench](folder)
        else:
            names, compute = BENCHES[bench]
            figures = compute(read_table(folder / f"{bench}.txt", names))
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
