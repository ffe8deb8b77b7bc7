# ============================================================================
# report.py: print ramp histograms left by a sign-off simulation
# ============================================================================
"""Code histogram and DNL of each ramp run under the given output folders."""

import csv
import shutil
import sys
from pathlib import Path


def runs(folders):
    for folder in folders:
        yield from sorted(Path(folder).glob("spec/*/*/histogram.csv"))


def table(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def show(path, plots):
    run = path.parent
    bench = run.parent.name
    print(f"\n{bench} {run.name}")
    print(f"{'code':>5} {'hits':>5} {'DNL':>7}")
    for row in table(path):
        dnl = row["dnl_lsb"] or "-"
        print(f"{row['code']:>5} {row['hits']:>5} {dnl:>7}")

    picture = run / "ramp.png"
    if picture.is_file():
        plots.mkdir(parents=True, exist_ok=True)
        target = plots / f"{bench}_{run.name}.png"
        shutil.copyfile(picture, target)
        print(f"plot: {target}")


def main(argv=None):
    folders = (argv if argv is not None else sys.argv[1:]) or ["build/typical"]
    found = list(runs(folders))
    if not found:
        print(f"report: no ramp histogram under {', '.join(folders)}", file=sys.stderr)
        return 1
    for path in found:
        show(path, Path("build/plots"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
