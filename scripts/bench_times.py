"""Print the time of each bench of a signoff run, from its run folders.

A run folder holds run.sp (written when the run starts) and the files the run writes until it
ends (run.log, data, post.log); the newest modification time gives the run's wall time. A run
that signoff stopped at its time-out shows only the time until its last write (the signoff
report names such runs). Usage: python3 scripts/bench_times.py build/signoff/bhapre
"""
import sys
from collections import defaultdict
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bhapre")
    runs = sorted(root.glob("**/run.sp"))
    if not runs:
        raise SystemExit(f"{root}: no run folders (did the signoff run start?)")
    per = defaultdict(list)
    for sp in runs:
        d = sp.parent
        ends = [p.stat().st_mtime for p in d.iterdir() if p.is_file()]
        if not ends:
            continue
        rel = d.relative_to(root).parts
        # spec/BENCH/CORNER[/...] for the rows; faults and others keep their own first parts
        key = "/".join(rel[:2]) if rel[0] == "spec" else "/".join(rel[:-1][:3])
        per[key].append(max(ends) - sp.stat().st_mtime)
    print(f"--- bench times ({root})")
    print(f"{'bench':40s} {'runs':>5s} {'sum s':>9s} {'longest s':>10s}")
    total = 0.0
    for key in sorted(per):
        t = per[key]
        total += sum(t)
        print(f"{key:40s} {len(t):5d} {sum(t):9.1f} {max(t):10.1f}")
    print(f"{'all runs':40s} {sum(len(v) for v in per.values()):5d} {total:9.1f}")


if __name__ == "__main__":
    main()
