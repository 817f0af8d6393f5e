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
    fail, good = float(sys.argv[4]) * PS, float(sys.argv[5]) * PS
    width = float(sys.argv[6]) * PS
    probe_at = sys.argv[7] if len(sys.argv) > 7 else "q_read"
    want_high = probe.CASES[case]["q_final"] == 1

    # bisect on q at the read time (q_read) or at the end of the window (q_end)
    rows, seconds, count = [], 0.0, 0
    while abs(good - fail) > width:
        middle = (good + fail) / 2
        result, spent, _ = probe.run_batch(case, clock_slew, enable_slew, [middle], f"bisect_{probe_at}_{count:02d}")
        row = result[0]
        seconds += spent
        count += 1
        if "error" in row:
            print(f"{middle / PS:.7f} {row['error']}")
            return
        level = row[probe_at]
        passed = level > 0.9 * probe.VDD if want_high else level < 0.1 * probe.VDD
        row["tag"] = "bisect_" + probe_at
        rows.append(row)
        print(f"{middle / PS:.7f} q_read {row['q_read']:.4f} q_max {row['q_max']:.4f} "
              f"q_end {row['q_end']:.4f} m_read {row['master_read']:.4f} m_end {row['master_end']:.4f} "
              f"{'pass' if passed else 'fail'}", flush=True)
        if passed:
            good = middle
        else:
            fail = middle
    out = HERE / "results" / f"{case}_{clock_slew / probe.NS:g}_{enable_slew / probe.NS:g}.jsonl"
    with open(out, "a") as handle:
        for row in rows:
            handle.write(json.dumps(row) + "\n")
    with open(HERE / "results" / "seconds.jsonl", "a") as handle:
        handle.write(json.dumps({"case": case, "clock_slew": clock_slew, "enable_slew": enable_slew,
                                 "tag": "bisect_" + probe_at, "transients": count, "seconds": seconds}) + "\n")
    print(f"pass {good / PS:.7f} fail {fail / PS:.7f} after {count} transients, {seconds:.1f} s")


if __name__ == "__main__":
    main()
