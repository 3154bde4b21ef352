#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gralux_wake.sv"

# the first window at its default length and at both ends of its range
BENCHES = [
    ("gralux_wake_tb", "failures", None, {}),
    ("gralux_wake_tb", "failures", None, {"FIRST_CYCLES": 64}),
    ("gralux_wake_tb", "failures", None, {"FIRST_CYCLES": 1024}),
    ("gralux_wake_reset_tb", "unknown_outputs", "samples", {}),
]


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        fail(f"expected one '{name} = N' line, found {len(values)}")
    try:
        return int(values[0])
    except ValueError:
        fail(f"'{name} = {values[0]}' is not an integer")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    out_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    totals = {}
    for bench, name, count_name, parameters in BENCHES:
        run_name = bench + "".join(f"_{key.lower()}_{value}" for key, value in parameters.items())
        overrides = [f"-P{bench}.{key}={value}" for key, value in parameters.items()]
        image = out_dir / f"{run_name}.vvp"
        if image.exists():
            image.unlink()
        run(["iverilog", "-g2012", "-Wall", *overrides, "-s", bench, "-o", str(image),
             str(RTL), str(ROOT / "tb" / f"{bench}.sv")], out_dir / f"{run_name}.compile.log")
        output = run(["vvp", "-n", str(image)], out_dir / f"{run_name}.log")
        value = figure(output, name)

        # a reset test that sampled nothing proves nothing
        if count_name is not None and figure(output, count_name) < 1:
            fail(f"{run_name} took no samples")

        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{run_name}: {line}", file=sys.stderr)
        totals[name] = totals.get(name, 0) + value

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
