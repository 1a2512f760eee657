import argparse
import pathlib
import sys


def run_seconds(folder):
    """Wall time of one run: its deck is written when it starts and its log last when it ends."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise FileNotFoundError(f"{folder} has no run.sp and run.log")
    return log.stat().st_mtime - deck.stat().st_mtime


def bench_seconds(root, bench):
    """Each run has a folder BENCH/CORNER somewhere under the run's folder, keyed by its path there."""
    root = pathlib.Path(root)
    folders = sorted(path for path in root.glob(f"**/{bench}/*")
                     if (path / "run.sp").is_file() or (path / "run.log").is_file())
    if not folders:
        raise FileNotFoundError(f"no runs of {bench} under {root}")
    return {str(folder.relative_to(root)): run_seconds(folder) for folder in folders}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run time of some benches from a signoff run's folders")
    parser.add_argument("root", help="the run's folder, e.g. build/signoff/umbgate")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--cores", type=int, default=8)
    args = parser.parse_args(argv)

    total = 0.0
    for bench in args.benches:
        runs = bench_seconds(args.root, bench)
        total += sum(runs.values())
        longest = max(runs, key=runs.get)
        print(f"{bench}: {sum(runs.values()):.0f} s in {len(runs)} runs, longest {runs[longest]:.0f} s at {longest}")
    print(f"together {total:.0f} s of run time, {total / args.cores:.0f} s on {args.cores} cores")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
