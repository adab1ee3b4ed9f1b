"""Bench run times"""

import subprocess
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


class MinutesError(RuntimeError):
    pass


def created(path):
    """Creation time of a file in seconds, from the file system's birth time."""
    result = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip().isdigit() or int(result.stdout) == 0:
        raise MinutesError(f"the file system keeps no creation time for {path}")
    return int(result.stdout)


def read_runs(folder):
    """Every run under FOLDER/spec as (bench, run, seconds): from its log's creation to its last write."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise MinutesError(f"{spec} does not exist, so no bench has run")
    runs = []
    folders = sorted({command.parent for name in LOGS for command in spec.rglob(f"{name}.cmd")})
    for run in folders:
        logs = [run / name for name in LOGS if (run / name).is_file()]
        if not logs:
            raise MinutesError(f"{run} holds no run log, so its run did not start")
        start = created(logs[0])
        end = max(path.stat().st_mtime for path in run.iterdir() if path.is_file())
        bench = run.relative_to(spec).parts[0]
        runs.append((bench, "/".join(run.relative_to(spec).parts[1:]), max(0.0, end - start)))
    if not runs:
        raise MinutesError(f"{spec} holds no bench run")
    return runs


def summary(runs):
    """Runs, summed minutes and the longest run of each bench, longest sum first."""
    benches = {}
    for bench, run, seconds in runs:
        count, total, longest, where = benches.get(bench, (0, 0.0, -1.0, ""))
        if seconds > longest:
            longest, where = seconds, run
        benches[bench] = (count + 1, total + seconds, longest, where)
    rows = [(bench, count, total / 60, longest / 60, where) for bench, (count, total, longest, where) in benches.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def main(folders):
    status = 0
    for folder in folders:
        print(f"== bench minutes in {folder} (summed over runs; longest run)")
        try:
            rows = summary(read_runs(folder))
        except MinutesError as error:
            print(f"bench minutes can't be read: {error}")
            status = 1
            continue
        for bench, count, total, longest, where in rows:
            print(f"{bench:10s} {count:3d} runs {total:7.1f} min, longest {longest:5.1f} min ({where})")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
