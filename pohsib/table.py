import subprocess
import sys
from pathlib import Path

BUILD = Path("build")


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def log(bench):
    return (BUILD / "time" / f"{bench}.log").read_text().split("\n")


def table_lines(bench):
    path = BUILD / "signoff" / f"pohsib.sim.{bench}" / "spec" / "table.md"
    judged = any(line.startswith("row ") for line in log(bench))
    if judged and not path.exists():
        raise SystemExit(f"bench {bench} judged rows but left no {path}")
    return path.read_text().strip().split("\n")[2:] if judged else []


def summary(bench):
    lines = [line for line in log(bench) if line.startswith(f"{bench} tt:")]
    if len(lines) != 1:
        raise SystemExit(f"no summary line in build/time/{bench}.log")
    return lines[0].split(":", 1)[1].strip()


def seconds(bench):
    wall, user = (BUILD / "time" / f"{bench}.txt").read_text().split()[-2:]
    return float(wall), float(user)


def main(benches):
    print(f"Whole circuit at tt (3.3 V, 27 C), extracted core, `make table` at {revision()}\n")
    print("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |")
    print("|---|---|---|---|---|---|---|---|")
    for bench in benches:
        for line in table_lines(bench):
            print(line)
    print("\n| Bench | Figures printed at tt | Wall s | CPU s |")
    print("|---|---|---|---|")
    for bench in benches:
        wall, user = seconds(bench)
        print(f"| {bench} | {summary(bench)} | {wall:.0f} | {user:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
