#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 MOS devices."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

DEVICES = {
    "lv_nmos": {"model": "sg13_lv_nmos", "lib": "cornerMOSlv.lib", "sign": 1, "lengths": [0.13, 0.5, 1.0, 2.0, 4.0]},
    "lv_pmos": {"model": "sg13_lv_pmos", "lib": "cornerMOSlv.lib", "sign": -1, "lengths": [0.13, 0.5, 1.0, 2.0, 4.0]},
    "hv_nmos": {"model": "sg13_hv_nmos", "lib": "cornerMOShv.lib", "sign": 1, "lengths": [0.45, 1.0, 2.0, 4.0]},
    "hv_pmos": {"model": "sg13_hv_pmos", "lib": "cornerMOShv.lib", "sign": -1, "lengths": [0.4, 1.0, 2.0, 4.0]},
}
CORNERS = ["tt", "ss", "ff"]
TEMPS = [0, 27, 70]
WIDTH_UM = 10.0
VDS = 0.6
VGS_STEPS = [round(0.05 + 0.025 * k, 3) for k in range(47)]
FREQS = [1e3, 5e4, 1e6]

COLUMNS = ["device", "corner", "temp_c", "l_um", "w_um", "vds", "vgs", "id_a", "gm_s", "gds_s",
           "gm_id", "id_w_a_um", "gm_gds", "vth", "cgg_f", "en_1k_nv", "en_50k_nv", "en_1meg_nv",
           "ig_a", "ig_a_um2", "ig_a_um"]


def deck(device, corner, temp, length):
    """Return an ngspice deck that sweeps one device at one length."""
    spec = DEVICES[device]
    sign = spec["sign"]
    name = f"n.xm1.n{spec['model']}"
    lines = [
        f"gm/ID sweep of {spec['model']}",
        f".lib {MODELS / spec['lib']} mos_{corner}",
        f".temp {temp}",
        f"VG g 0 {sign * VGS_STEPS[0]} ac 1",
        f"VD d 0 {sign * VDS}",
        f"XM1 d g 0 0 {spec['model']} w={WIDTH_UM}u l={length}u",
        "* drain current as a voltage, for the noise analysis",
        "HI out 0 VD 1",
        ".control",
        "set num_threads=1",
        "set noaskquit",
    ]
    for vgs in VGS_STEPS:
        lines += [
            f"alter VG dc = {sign * vgs}",
            "op",
            f"echo \"op {vgs} $&i(VD) $&@{name}[gm] $&@{name}[gds] $&@{name}[vth] $&@{name}[cgg] $&i(VG)\"",
            "noise v(out) VG dec 10 1k 1meg",
            "setplot previous",
            "let en = inoise_spectrum",
            "let e1 = en[0]",
            "let e2 = en[17]",
            "let e3 = en[30]",
            f"echo \"noise {vgs} $&e1 $&e2 $&e3\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_one(device, corner, temp, length, workdir):
    """Run one sweep and return its rows."""
    folder = Path(tempfile.mkdtemp(dir=workdir))
    (folder / ".spiceinit").write_text("".join(f"osdi {OSDI / f}\n" for f in ["psp103.osdi", "psp103_nqs.osdi"]))
    (folder / "sweep.sp").write_text(deck(device, corner, temp, length))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {device} {corner} {temp} C L={length}: {result.stderr[-400:]}")
    points = {}
    noise = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "op":
            points[words[1]] = [float(x) for x in words[2:]]
        elif len(words) == 5 and words[0] == "noise":
            noise[words[1]] = [float(x) for x in words[2:]]
    if len(points) != len(VGS_STEPS) or len(noise) != len(VGS_STEPS):
        raise RuntimeError(f"incomplete sweep on {device} {corner} {temp} C L={length}")
    area = WIDTH_UM * length
    rows = []
    for vgs in VGS_STEPS:
        key = f"{vgs}"
        current, gm, gds, vth, cgg, ig = points[key]
        current, ig = abs(current), abs(ig)
        en = noise[key]
        rows.append({
            "device": device, "corner": corner, "temp_c": temp, "l_um": length, "w_um": WIDTH_UM,
            "vds": VDS, "vgs": vgs, "id_a": current, "gm_s": gm, "gds_s": gds,
            "gm_id": gm / current if current > 0 else 0.0, "id_w_a_um": current / WIDTH_UM,
            "gm_gds": gm / gds if gds > 0 else 0.0, "vth": abs(vth), "cgg_f": abs(cgg),
            "en_1k_nv": en[0] * 1e9, "en_50k_nv": en[1] * 1e9, "en_1meg_nv": en[2] * 1e9,
            "ig_a": ig, "ig_a_um2": ig / area, "ig_a_um": ig / WIDTH_UM,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="only these devices")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"
    work.mkdir(exist_ok=True)
    devices = args.device or list(DEVICES)

    # Queue every sweep
    jobs = [(d, c, t, l) for d in devices for c in CORNERS for t in TEMPS for l in DEVICES[d]["lengths"]]
    print(f"gmid: {len(jobs)} sweeps on {args.jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, work), jobs))

    # Write one table a device
    for device in devices:
        path = out / f"{device}.csv"
        with path.open("w", newline="") as handle:
            handle.write(f"# Generated by gmid/gmid.py from the SG13G2 models at W = {WIDTH_UM} um, |Vds| = {VDS} V; do not edit\n")
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for job, rows in zip(jobs, results):
                if job[0] == device:
                    writer.writerows(rows)
        print(f"gmid: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
