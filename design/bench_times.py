import sys
from collections import defaultdict
from pathlib import Path

# per-corner budgets at tt, in seconds
BUDGET = {"sp": 20, "noise": 10, "startup": 30, "function": 60, "model": 90, "package": 30}


def run_seconds(log):
    command = log.with_name(log.name + ".cmd")
    if not command.exists():
        raise FileNotFoundError(f"{command}: missing beside {log}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    post = log.with_name("post.log")
    if post.exists():
        seconds = max(seconds, post.stat().st_mtime - command.stat().st_mtime)
    return seconds


def main(folder):
    # Decks log to run.log, command benches to command.log
    logs = sorted(Path(folder).glob("spec/*/*/run.log")) + sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        print(f"bench_times: no run logs under {folder}/spec", file=sys.stderr)
        return 1
    runs = defaultdict(list)
    for log in logs:
        bench, run = log.parts[-3], log.parts[-2]
        runs[bench].append((run, run_seconds(log)))
    print("== bench run times (wall clock, from signoff's run folders)")
    print(f"{'bench':10} {'runs':>5} {'tt s':>8} {'worst s':>8} {'budget s':>9}")
    for bench, items in sorted(runs.items()):
        typical = [s for run, s in items if run == "tt"]
        worst = max(s for _, s in items)
        tt_text = f"{typical[0]:8.1f}" if typical else f"{'-':>8}"
        budget = BUDGET.get(bench)
        budget_text = f"{budget:9d}" if budget else f"{'-':>9}"
        print(f"{bench:10} {len(items):5d} {tt_text} {worst:8.1f} {budget_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dewal"))
