#!/usr/bin/env python3
import concurrent.futures
import json
import pathlib
import re
import subprocess
import sys
import time

here = pathlib.Path(__file__).resolve().parent
runs = here / "run"
template = (here / "hold.sp").read_text()
vdd = 1.8
load = 0.5e-15
workers = 2

# kit hold_falling indices (ns), full ramp is slew/0.6
pairs = {"small": (0.01, 0.01), "large": (1.5, 1.5)}
start_level = {"d_falls": 0.0, "d_rises": vdd}


def timeline(pair):
    slew_gate, slew_data = pairs[pair]
    ramp_gate, ramp_data = slew_gate * 1e-9 / 0.6, slew_data * 1e-9 / 0.6
    gate_rise = ramp_gate / 2 + 0.1e-9
    data_set = gate_rise + ramp_gate / 2 + ramp_data / 2 + 0.5e-9
    gate_fall = data_set + ramp_data + ramp_gate / 2 + 3e-9
    read = gate_fall + ramp_gate / 2 + 0.7e-9
    stop = read + 3e-9
    step = min(20e-12, min(slew_gate, slew_data) * 1e-9 / 10)
    return dict(ramp_gate=ramp_gate, ramp_data=ramp_data, gate_rise=gate_rise, data_set=data_set,
                gate_fall=gate_fall, read=read, stop=stop, step=step)


def run(case, pair, off_ps, step_scale=1.0, save=False):
    times = timeline(pair)
    times["step"] *= step_scale
    name = f"{case}_{pair}_{off_ps:+.6f}_{step_scale:g}"
    fields = {key: f"{value:.9e}" for key, value in times.items()}
    fields.update(case=case, load=f"{load:g}", off=f"{off_ps * 1e-12:.9e}", dlev=f"{start_level[case]:g}")
    fields["save"] = f"wrdata {name}.dat v(gate) v(d) v(q) v(xdut.a_560_47)" if save else ""
    deck = template
    for key, value in fields.items():
        deck = deck.replace("{{" + key + "}}", value)
    (runs / f"{name}.sp").write_text(deck)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=runs, capture_output=True, text=True)
    seconds = time.time() - start
    (runs / f"{name}.log").write_text(done.stdout + done.stderr)

    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    wanted = ["qread", "qend", "qmin", "qmax", "qmin_at", "qmax_at", "sread", "smin", "smax", "tlast"]
    row = dict(case=case, pair=pair, off=off_ps, step=times["step"], seconds=seconds, rc=done.returncode,
               read_time=times["read"], gate_fall=times["gate_fall"])
    missing = [key for key in wanted if key not in values]
    if done.returncode or missing or float(values["tlast"]) < 0.99999 * times["stop"]:
        row["failed"] = f"rc {done.returncode}, missing {missing}"
        return row
    row.update({key: float(values[key]) for key in wanted})

    held = vdd - start_level[case]
    high = held > 0
    row["extreme"] = row["qmin"] if high else row["qmax"]
    row["extreme_at"] = row["qmin_at"] if high else row["qmax_at"]
    row["excursion"] = abs(row["extreme"] - held)
    row["read_pass"] = abs(row["qread"] - held) < 0.1 * vdd
    row["rule_pass"] = row["excursion"] < 0.1 * vdd
    row["half_pass"] = row["excursion"] < 0.5 * vdd
    row["end_pass"] = abs(row["qend"] - held) < 0.1 * vdd
    return row


def report(rows):
    with open(here / "results.jsonl", "a") as out:
        for row in rows:
            out.write(json.dumps(row) + "\n")
            if "failed" in row:
                print(f"{row['off']:+11.6f} FAILED {row['failed']}", flush=True)
                continue
            flags = "".join("P" if row[key] else "F" for key in ("read_pass", "rule_pass", "half_pass", "end_pass"))
            print(f"{row['off']:+11.6f} read {row['qread']:.4f} ext {row['extreme']:.4f} "
                  f"at {(row['extreme_at'] - row['read_time']) * 1e12:+8.1f}ps end {row['qend']:.4f} "
                  f"s {row['sread']:.3f}/{row['smin']:.3f}/{row['smax']:.3f} {flags} {row['seconds']:.1f}s",
                  flush=True)


def sweep(case, pair, offsets, step_scale=1.0):
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(lambda off: run(case, pair, off, step_scale), offsets))
    report(rows)
    return rows


def bisect(case, pair, low, high, width, step_scale=1.0):
    # two points per round so both workers stay busy; low fails and high passes on read
    while high - low > width:
        third = (high - low) / 3
        rows = sweep(case, pair, [low + third, low + 2 * third], step_scale)
        if any("failed" in row for row in rows):
            raise SystemExit("transient failed during bisection")
        passing = [row["off"] for row in rows if row["read_pass"]]
        failing = [row["off"] for row in rows if not row["read_pass"]]
        if passing:
            high = min(passing)
        if failing:
            low = max(failing)
    print(f"read boundary between {low:+.6f} and {high:+.6f} ps")


if __name__ == "__main__":
    mode, case, pair = sys.argv[1:4]
    numbers = list(map(float, sys.argv[4:]))
    if mode == "sweep":
        start, stop, step = numbers[:3]
        scale = numbers[3] if len(numbers) > 3 else 1.0
        count = int(round((stop - start) / step)) + 1
        sweep(case, pair, [round(start + index * step, 6) for index in range(count)], scale)
    elif mode == "bisect":
        low, high, width = numbers[:3]
        scale = numbers[3] if len(numbers) > 3 else 1.0
        bisect(case, pair, low, high, width, scale)
    elif mode == "save":
        for off in numbers:
            report([run(case, pair, off, save=True)])
