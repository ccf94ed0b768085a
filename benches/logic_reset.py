#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path("benches/logic/reset_tb.sv")
RTL = Path("rtl/azctl.sv")
INPUTS = ("VDD", "VSS", "CLK", "EN", "CMP")
SAMPLE = re.compile(r"^sample((?: \w+=[01xz])+)$")


class ResetError(Exception):
    pass


def macro_outputs(netlist):
    """Output pins of the sequencer's subcircuit, from the netlist that is simulated."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "azctl":
            pins = fields[2:]
            if [pin.upper() for pin in pins[:len(INPUTS)]] != list(INPUTS):
                raise ResetError(f"unexpected inputs of azctl in {netlist}: {' '.join(pins)}")
            return [pin.lower() for pin in pins[len(INPUTS):]]
    raise ResetError(f"no subcircuit azctl in {netlist}")


def count_unknown(log, outputs):
    """Samples and unknown or floating output bits, from the testbench's sample lines."""
    samples = 0
    unknown = 0
    for line in log.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line)
        if not match:
            raise ResetError(f"unreadable sample line '{line}'")
        values = dict(field.split("=") for field in match.group(1).split())
        missing = [name for name in outputs if name not in values]
        if missing:
            raise ResetError(f"the testbench does not report {', '.join(missing)}")
        samples += 1
        unknown += sum(values[name] in "xz" for name in outputs)
    if samples == 0:
        raise ResetError("the testbench reported no sample")
    return samples, unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_reset"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ResetError("SIGNOFF_NETLIST is not set")
    outputs = macro_outputs(netlist)
    print(f"logic_reset: checking {len(outputs)} outputs: {' '.join(outputs)}", flush=True)

    # Compile and run the testbench
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(TESTBENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("logic_reset:"):
            print(line, flush=True)

    samples, unknown = count_unknown(run.stdout, outputs)
    print(f"samples = {samples}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"logic_reset: {error}")
