# Signoff figures by corner and flavour
import json
import re
import sys
from collections import defaultdict

FLAVOUR = re.compile(r"_ASAP7_75t_(R|L|SL)$")


def main(path):
    report = json.load(open(path))
    print(f"{report['name']}: {report['verdict']}")

    # kit medians
    for name, value in sorted(report["figures"].items()):
        if name.startswith("kit_median_error"):
            print(f"  {name} {value:.2f}")

    # worst arc error by corner and flavour, on and between grid points
    worst = defaultdict(lambda: None)
    counts = defaultdict(int)
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        cell, corner = item["name"].split("/")[:2]
        flavour = FLAVOUR.search(cell).group(1)
        where = "between" if item["name"].endswith("/between") else "on grid"
        table = item["table_ps"]
        # signoff gives a range where the arc leaves it a choice; the error is taken to its nearer end
        values = item["ngspice_ps"] if isinstance(item["ngspice_ps"], list) else [item["ngspice_ps"]]
        low, high = min(values), max(values)
        spice = low if table < low else high if table > high else table
        error = table - spice
        ratio = abs(error) / max(0.05 * abs(spice), 2.0)
        key = (corner, flavour, where)
        counts[key] += 1
        if worst[key] is None or ratio > worst[key][0]:
            worst[key] = (ratio, error, 100 * error / spice, item["name"], item["status"])
    for key in sorted(worst):
        ratio, error, percent, name, status = worst[key]
        print(f"  {key[0]} {key[1]:2s} {key[2]:8s} {counts[key]:4d} items, worst {error:+.2f} ps ({percent:+.1f}%), "
              f"{ratio:.2f} of the bound: {name} {status}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/phase1/report.json")
