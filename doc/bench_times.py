"""Prints the README's table of bench run times from a sign-off run's folders.

Usage: python3 doc/bench_times.py build/signoff/diecal/spec

A run's time is from the first file that signoff wrote into its folder to the last file that the
run wrote, so it is the run's wall time. signoff gives each run one core and every ngspice run
holds one thread, so on a machine with a core for every run it stands for the run's CPU time.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    """Wall seconds of one run folder, from its first file to its last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError("run folder %s holds fewer than two files" % folder)
    return max(times) - min(times)


def bench_times(spec):
    """{bench: (runs, summed seconds, longest run's seconds)} of a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError("%s is not a folder" % spec)
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not seconds:
            raise ValueError("bench folder %s holds no runs" % bench)
        found[bench.name] = (len(seconds), sum(seconds), max(seconds))
    if not found:
        raise ValueError("%s holds no bench folders" % spec)
    return found


def table(found):
    lines = ["| Bench | Runs | Minutes, summed over the runs | Longest run, minutes |", "|---|---|---|---|"]
    for name, (runs, total, longest) in sorted(found.items(), key=lambda item: -item[1][1]):
        lines.append("| %s | %d | %.1f | %.1f |" % (name, runs, total / 60, longest / 60))
    total = sum(seconds for _, seconds, _ in found.values())
    lines.append("| all | %d | %.1f | |" % (sum(runs for runs, _, _ in found.values()), total / 60))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 doc/bench_times.py SPEC_FOLDER")
    print(table(bench_times(argv[1])))


if __name__ == "__main__":
    main(sys.argv)
