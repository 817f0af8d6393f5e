#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import probe

HERE = Path(__file__).resolve().parent
PS = 1e-12


def main():
    case = sys.argv[1]
    clock_slew = float(sys.argv[2]) * probe.NS
    enable_slew = float(sys.argv[3]) * probe.NS
    rc, rd = clock_slew / 0.6, enable_slew / 0.6
    setup = probe.CASES[case]["before"]
    relaxed = rc / 2 + rd / 2 + (1.0 if setup else 0.5) * probe.NS
    tight = -(rc / 2 + rd / 2 + (0.5 if setup else 1.0) * probe.NS)
    want_high = probe.CASES[case]["q_final"] == 1

    # the planned search with the level read only: relaxed end, tight end, then halving to 0.5 ps
    low, high, count, seconds, rows = tight, relaxed, 0, 0.0, []
    offsets = [relaxed, tight]
    stage = 0
    while True:
        off = offsets[stage] if stage < 2 else (low + high) / 2
        result, spent, _ = probe.run_batch(case, clock_slew, enable_slew, [off], f"search_{count:02d}")
        row = result[0]
        count += 1
        seconds += spent
        level = row["q_read"]
        passed = level > 0.9 * probe.VDD if want_high else level < 0.1 * probe.VDD
        row["tag"] = "search"
        rows.append(row)
        print(f"{off / PS:10.4f} q_read {row['q_read']:.4f} q_max {row['q_max']:.4f} "
              f"q_end {row['q_end']:.4f} {'pass' if passed else 'fail'}", flush=True)
        if stage == 0 and not passed or stage == 1 and passed:
            print("bracket not valid")
            return
        if stage == 2:
            if passed:
                high = off
            else:
                low = off
        stage = min(stage + 1, 2)
        if stage == 2 and high - low <= 0.5 * PS:
            break
    out = HERE / "results" / f"{case}_{clock_slew / probe.NS:g}_{enable_slew / probe.NS:g}.jsonl"
    with open(out, "a") as handle:
        for row in rows:
            handle.write(json.dumps(row) + "\n")
    with open(HERE / "results" / "seconds.jsonl", "a") as handle:
        handle.write(json.dumps({"case": case, "clock_slew": clock_slew, "enable_slew": enable_slew,
                                 "tag": "search", "transients": count, "seconds": seconds}) + "\n")
    print(f"written {high / PS:.4f} ps, bracket [{low / PS:.4f}, {high / PS:.4f}], {count} transients")


if __name__ == "__main__":
    main()
