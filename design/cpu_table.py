#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py  time per bench of a sign-off run
# ----------------------------------------------------------------------------
"""Sum the simulation time of every run of each bench in a signoff run folder and
print it as a table. A run's time is taken from its deck being written to its log
being last written, which is the single-thread ngspice time plus its post.

    build/venv/bin/python design/cpu_table.py build/signoff/yamgmc/spec
"""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    spec = Path(sys.argv[1])
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds, runs = 0.0, 0
        for run in bench.iterdir():
            deck, log = run / "run.sp", run / "run.log"
            if deck.exists() and log.exists():
                ends = [log.stat().st_mtime] + [p.stat().st_mtime for p in run.glob("post.log")]
                seconds += max(ends) - deck.stat().st_mtime
                runs += 1
        if runs:
            rows.append((bench.name, runs, seconds))
    if not rows:
        raise SystemExit(f"error: no bench runs under {spec}")
    print("| bench | runs | CPU (s) | per run (s) |")
    print("|---|---|---|---|")
    for name, runs, seconds in sorted(rows, key=lambda row: -row[2]):
        print(f"| {name} | {runs} | {seconds:.0f} | {seconds / runs:.0f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
