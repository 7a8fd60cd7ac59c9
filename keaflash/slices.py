# ==============================================================================
# slices.py  per-slice statistics of a signoff sim sweep
# ==============================================================================
"""Mean and sigma of one figure for every slice of a signoff sim sweep.

    python3 -m keaflash.slices OUT BENCH FIGURE

OUT is the folder given to signoff sim --out. Every run folder under
OUT/spec/BENCH must hold a run.log, or a command bench's command.log, with
the figure printed once.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from keaflash.linearity import CaptureError

SAMPLE = re.compile(r"_sample_(\d+)$")


def figure_of(log, name):
    """The single value printed as 'name = number' in a run log."""
    log = Path(log)
    if not log.is_file():
        raise CaptureError(f"{log}: file missing")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for line in log.read_text().splitlines()
              if (match := pattern.match(line.strip()))]
    if len(values) != 1:
        raise CaptureError(f"{log}: {name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise CaptureError(f"{log}: {name} is not a number: {values[0]}") from None
    if not np.isfinite(value):
        raise CaptureError(f"{log}: {name} is {values[0]}")
    return value


def group(folder, name):
    """Values by case, where a case is the run name less its sample number."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise CaptureError(f"{folder}: no run folders")
    cases = defaultdict(list)
    for run in runs:
        case = SAMPLE.sub("", run.name)
        log = run / "run.log" if (run / "run.log").exists() else run / "command.log"
        cases[case].append(figure_of(log, name))
    return cases


def statistics(values):
    """Count, mean and sample sigma (n - 1) of a list of values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise CaptureError(f"{values.size} value, a sigma needs two or more")
    return values.size, float(values.mean()), float(values.std(ddof=1))


def table(cases):
    lines = [f"{'case':<36} {'n':>3} {'mean':>9} {'sigma':>9} {'worst':>9}"]
    for case in sorted(cases):
        values = cases[case]
        worst = max(values, key=abs)
        if len(values) > 1:
            count, mean, sigma = statistics(values)
            lines.append(f"{case:<36} {count:>3} {mean:>9.3f} {sigma:>9.3f} {worst:>9.3f}")
        else:
            lines.append(f"{case:<36} {1:>3} {values[0]:>9.3f} {'':>9} {worst:>9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("bench")
    parser.add_argument("figure")
    args = parser.parse_args(argv)
    try:
        cases = group(Path(args.out) / "spec" / args.bench, args.figure)
    except (CaptureError, OSError) as error:
        print(f"slices: {error}", file=sys.stderr)
        return 1
    print(table(cases))
    return 0


if __name__ == "__main__":
    sys.exit(main())
