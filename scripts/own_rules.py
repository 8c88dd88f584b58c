#!/usr/bin/env python3
"""Own layout rules on a drawn cell"""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

DECK = Path(__file__).resolve().parents[1] / "rules" / "patina.drc"
RULES = ["LU.b", "M1.wide", "M1.wide10", "M2.wide", "M2.wide10", "M3.wide", "M3.wide10",
         "M4.wide", "M4.wide10", "M5.wide", "M5.wide10", "TM2.wide"]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: own_rules.py LAYOUT.gds TOP_CELL REPORT.lyrdb")
    layout, top, report = sys.argv[1:]
    # KLayout reads a relative report path from the layout's folder.
    layout, report = str(Path(layout).resolve()), str(Path(report).resolve())
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("own_rules: klayout is not installed")
    if not Path(layout).is_file():
        raise SystemExit(f"own_rules: {layout} is missing")

    # Run the deck and require every rule in its report, so a rule that did not run fails.
    Path(report).unlink(missing_ok=True)
    print(f"own_rules: checking {top} in {layout}", flush=True)
    result = subprocess.run([klayout, "-b", "-r", str(DECK), "-rd", f"input={layout}", "-rd", f"top_cell={top}",
                             "-rd", f"report={report}"])
    if result.returncode != 0 or not Path(report).is_file():
        raise SystemExit("own_rules: the rule deck failed")
    database = rdb.ReportDatabase("")
    database.load(report)
    counts = {category.name(): category.num_items() for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in counts]
    if missing:
        raise SystemExit(f"own_rules: no result for {', '.join(missing)}")
    for rule in RULES:
        print(f"own_rules: {rule}: {counts[rule]} markers", flush=True)
    broken = [rule for rule in RULES if counts[rule]]
    if broken:
        raise SystemExit(f"own_rules: {top} breaks {', '.join(broken)}")
    print(f"own_rules: {top} meets all {len(RULES)} rules", flush=True)


if __name__ == "__main__":
    main()
