"""CPU seconds of every bench in a sign-off run, summed over its runs, from the runs' own logs."""

import re
import sys
from pathlib import Path

NGSPICE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
PRINTED = re.compile(r"^cpu_s = ([0-9.eE+-]+)", re.M)


def run_seconds(folder):
    """A run's own cpu_s where its command prints one, else ngspice's analysis time over its logs."""
    command = folder / "command.log"
    if command.is_file():
        found = PRINTED.findall(command.read_text(errors="replace"))
        if found:
            return float(found[-1])
    found = [float(value) for log in sorted(folder.glob("*.log")) for value in NGSPICE.findall(log.read_text(errors="replace"))]
    return sum(found) if found else None


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: cpu_report.py build/signoff/NAME")
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"cpu_report: no spec runs in {spec}")

    rows, missing = [], []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        seconds = {run.name: run_seconds(run) for run in runs}
        timed = {name: value for name, value in seconds.items() if value is not None}
        if not timed:
            missing.append(bench.name)
            continue
        rows.append((sum(timed.values()), bench.name, len(timed), len(runs), timed.get("tt")))

    print(f"{'bench':16s} {'runs':>9s} {'CPU s':>8s} {'at tt':>8s}")
    for total, name, count, runs, typical in sorted(rows, reverse=True):
        at_tt = f"{typical:8.0f}" if typical is not None else f"{'':>8s}"
        print(f"{name:16s} {count:4d} of {runs:<2d} {total:8.0f} {at_tt}")
    print(f"{'all':16s} {'':9s} {sum(row[0] for row in rows):8.0f}")
    if missing:
        print("no CPU figure in the logs of: " + ", ".join(missing))


if __name__ == "__main__":
    main(sys.argv)
