#!/usr/bin/env python3
import json
import pathlib

here = pathlib.Path(__file__).resolve().parent
vdd = 1.8
rows = [json.loads(line) for line in open(here / "results.jsonl")]
rows = [row for row in rows if "failed" not in row]

groups = {}
for row in rows:
    key = (row["case"], row["pair"], round(row["step"] * 1e12, 2))
    groups.setdefault(key, {})[round(row["off"], 6)] = row


def boundary(points, flag):
    # least offset from which every sampled larger offset passes
    offsets = sorted(points)
    least = None
    for off in reversed(offsets):
        if not points[off][flag]:
            break
        least = off
    return least


print("| case | slews (ns) | max step (ps) | transients | read boundary (ps) | VDD/2 boundary (ps) | "
      "10% rule boundary (ps) | rule - read (ps) | Q extreme at read boundary (V) | read-passing offsets with Q past VDD/2 |")
print("|---|---|---|---|---|---|---|---|---|---|")
for (case, pair, step), points in sorted(groups.items()):
    read = boundary(points, "read_pass")
    half = boundary(points, "half_pass")
    rule = boundary(points, "rule_pass")
    crossing = sorted(off for off, row in points.items() if row["read_pass"] and not row["half_pass"] and off >= read)
    span = f"{len(crossing)} ({crossing[0]:+.3f} to {crossing[-1]:+.3f})" if crossing else "0"
    slews = "0.01/0.01" if pair == "small" else "1.5/1.5"
    show = lambda value: "not reached" if value is None else f"{value:+.4f}"
    gap = "n/a" if rule is None else f"{rule - read:.4f}"
    print(f"| {case} | {slews} | {step:g} | {len(points)} | {show(read)} | {show(half)} | {show(rule)} | "
          f"{gap} | {points[read]['extreme']:.3f} | {span} |")

print()
print("transients", len(rows), "ngspice wall seconds", round(sum(row["seconds"] for row in rows)))
