#!/usr/bin/env python3
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8
PS = 1e-12


def load(name):
    rows = [json.loads(line) for line in open(HERE / "results" / f"{name}.jsonl")]
    return sorted([r for r in rows if "error" not in r], key=lambda r: r["off"])


def least(rows, test):
    # least offset above which every offset passes
    passing = None
    for row in reversed(rows):
        if not test(row):
            break
        passing = row["off"]
    return passing


for name in ["setup_disabling_0.01_0.01", "hold_enabling_0.01_0.01",
             "setup_disabling_1.5_1.5", "hold_enabling_1.5_1.5",
             "setup_enabling_0.01_0.01", "setup_enabling_1.5_1.5"]:
    rows = load(name)
    high = name.startswith("setup_enabling")
    read = (lambda r: r["q_read"] > 0.9 * VDD) if high else (lambda r: r["q_read"] < 0.1 * VDD)
    read_any = [r for r in rows if read(r)]
    print(name, len(rows), "transients with results")
    print("  read-time, least of contiguous pass run:", least(rows, read) / PS)
    print("  read-time, least passing at all:", min(r["off"] for r in read_any) / PS)
    if not high:
        print("  excursion (q_max < 0.18):", least(rows, lambda r: r["q_max"] < 0.1 * VDD) / PS)
        print("  half swing (q_max < 0.9):", least(rows, lambda r: r["q_max"] < 0.5 * VDD) / PS)
        worst = max(read_any, key=lambda r: r["q_max"])
        print(f"  largest q_max at read-passing offsets: {worst['q_max']:.4f} at {worst['off'] / PS:.7f}")
        clean = [r for r in read_any if r.get("q_end", r["q_read"]) < 0.1 * VDD]
        worst = max(clean, key=lambda r: r["q_max"])
        print(f"  same, q ending at 0: {worst['q_max']:.4f} at {worst['off'] / PS:.7f}")
        bad = [r["off"] / PS for r in read_any if r["q_max"] > 0.1 * VDD]
        if bad:
            print(f"  read passes but q rises later: {len(bad)} offsets in [{min(bad):.7f}, {max(bad):.7f}]")
    else:
        print("  half swing (q crosses 0.9 V by the end):", least(rows, lambda r: r.get("q_end", r["q_read"]) > 0.5 * VDD) / PS)
        reference = [r for r in rows if r["off"] > 900 * PS][-1]
        delay = lambda r: r["q_rise_last"] - r["clock_50"]
        limit = 1.1 * delay(reference)
        print(f"  reference delay {delay(reference) / PS:.2f} at {reference['off'] / PS:.2f}, limit {limit / PS:.2f}")
        print("  push-out:", least(rows, lambda r: read(r) and r["q_rise_last"] is not None and delay(r) <= limit) / PS)

seconds = [json.loads(line) for line in open(HERE / "results" / "seconds.jsonl")]
print("transients", sum(s["transients"] for s in seconds), "ngspice seconds", round(sum(s["seconds"] for s in seconds), 1))
