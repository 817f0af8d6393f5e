#!/usr/bin/env python3
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NETLIST = Path("/tmp/probe/extracted/sky130_fd_sc_hd__edfxtp_1.spice")
VDD = 1.8
LOAD = 0.5e-15
NS = 1e-9
PS = 1e-12
MASTER = "xdut.a_1150_159"

CASES = {
    "setup_disabling": {"enable": "falls", "before": True, "q_final": 0},
    "hold_enabling": {"enable": "rises", "before": False, "q_final": 0},
    "setup_enabling": {"enable": "rises", "before": True, "q_final": 1},
}


def timeline(clock_slew, enable_slew):
    rc = clock_slew / 0.6
    rd = enable_slew / 0.6
    rmin = min(rc, rd)
    t = {"rc": rc, "rd": rd, "rmin": rmin}
    t["c1"] = 0.5 * NS + rmin
    t["c2"] = t["c1"] + 1.0 * NS + rmin
    t["e1"] = t["c1"] + 0.5 * NS + rmin
    t["d1"] = t["c2"] + 0.5 * NS + rmin
    t["tc"] = t["d1"] + 2.0 * NS + rc + rd + rmin
    t["read"] = t["tc"] + rc / 2 + 0.7 * NS
    t["end"] = t["read"] + 2.0 * NS
    t["stop"] = t["end"] + 0.1 * NS
    t["step"] = min(20 * PS, min(clock_slew, enable_slew) / 10)
    return t


def ramp(t50, r, start, finish):
    return f"{t50 - r / 2:.6e} {start} {t50 + r / 2:.6e} {finish}"


def enable_ramp(t50_expr, r, start, finish):
    return f"{{{t50_expr}-{r / 2:.6e}}} {start} {{{t50_expr}+{r / 2:.6e}}} {finish}"


def sources(case, t):
    rc, rd, rm = t["rc"], t["rd"], t["rmin"]
    clock = "0 0 " + ramp(t["c1"], rm, 0, "{vdd}") + " " + ramp(t["c2"], rm, "{vdd}", 0) + " " + ramp(t["tc"], rc, 0, "{vdd}")
    data = "0 0 " + ramp(t["d1"], rm, 0, "{vdd}")
    edge = f"{t['tc']:.6e}-off" if CASES[case]["before"] else f"{t['tc']:.6e}+off"
    if case == "setup_disabling":
        enable = "0 {vdd} " + enable_ramp(edge, rd, "{vdd}", 0)
    else:
        enable = "0 {vdd} " + ramp(t["e1"], rm, "{vdd}", 0) + " " + enable_ramp(edge, rd, 0, "{vdd}")
    return clock, data, enable


def deck(case, clock_slew, enable_slew, t, offsets, prefix):
    models = (HERE / "models_tt_025C.sp").read_text().strip()
    clock, data, enable = sources(case, t)
    lines = []
    for index, off in enumerate(offsets):
        lines += [
            f"alterparam off={off:.15e}",
            "reset",
            f"tran {t['step']:.4e} {t['stop']:.6e} 0 {t['step']:.4e}",
            f"wrdata {prefix}_{index:03d}.txt v(q) v({MASTER}) v(clk) v(de)",
        ]
    text = (HERE / "deck.sp").read_text()
    fill = {
        "case": case.replace("_", " "),
        "clock_slew": f"{clock_slew / NS:g}",
        "enable_slew": f"{enable_slew / NS:g}",
        "models_block": models,
        "netlist": str(NETLIST),
        "clock_pwl": clock,
        "data_pwl": data,
        "enable_pwl": enable,
        "load": f"{LOAD:.3e}",
        "control": "\n".join(lines),
    }
    for key, value in fill.items():
        text = text.replace("{{" + key + "}}", value)
    return text


def crossing(time_axis, wave, level, start, finish, rising):
    mask = (time_axis >= start) & (time_axis <= finish)
    times, values = time_axis[mask], wave[mask]
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    hits = []
    for i in change:
        if rising is not None and above[i + 1] != rising:
            continue
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        hits.append(times[i] + fraction * (times[i + 1] - times[i]))
    return hits


def measure(path, t):
    table = np.loadtxt(path, skiprows=1)
    time_axis, q, master, clock = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    complete = time_axis[-1] >= 0.99999 * t["stop"]
    window = (time_axis >= t["tc"]) & (time_axis <= t["end"])
    clock_hits = crossing(time_axis, clock, VDD / 2, t["tc"] - t["rc"], t["tc"] + t["rc"], True)
    q_hits = crossing(time_axis, q, VDD / 2, t["tc"] - t["rc"], t["read"], True)
    return {
        "complete": bool(complete),
        "q_read": float(np.interp(t["read"], time_axis, q)),
        "q_max": float(q[window].max()),
        "q_min": float(q[window].min()),
        "q_end": float(np.interp(t["end"], time_axis, q)),
        "q_max_before": float(q[(time_axis >= t["tc"] - 0.5 * NS) & (time_axis < t["tc"])].max()),
        "master_at_edge": float(np.interp(t["tc"], time_axis, master)),
        "master_read": float(np.interp(t["read"], time_axis, master)),
        "master_max": float(master[window].max()),
        "master_min": float(master[window].min()),
        "master_end": float(np.interp(t["end"], time_axis, master)),
        "clock_50": clock_hits[0] if clock_hits else None,
        "q_rise_last": q_hits[-1] if q_hits else None,
    }


def run_batch(case, clock_slew, enable_slew, offsets, tag):
    t = timeline(clock_slew, enable_slew)
    folder = HERE / "runs" / f"{case}_{clock_slew / NS:g}_{enable_slew / NS:g}" / tag
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(case, clock_slew, enable_slew, t, offsets, "wave"))
    start = time.time()
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.time() - start
    rows = []
    for index, off in enumerate(offsets):
        path = folder / f"wave_{index:03d}.txt"
        if not path.exists():
            rows.append({"off": off, "error": f"no waveform, ngspice exit {code}"})
            continue
        row = measure(path, t)
        row["off"] = off
        rows.append(row)
        path.unlink()
    return rows, seconds, t


def run(case, clock_slew, enable_slew, offsets, tag):
    # two ngspice processes at most, each with one thread
    halves = [offsets[0::2], offsets[1::2]]
    halves = [h for h in halves if h]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_batch, case, clock_slew, enable_slew, h, f"{tag}_{i}") for i, h in enumerate(halves)]
        results = [j.result() for j in jobs]
    rows = sorted([r for res in results for r in res[0]], key=lambda r: r["off"])
    return rows, sum(res[1] for res in results), results[0][2]


def main():
    case = sys.argv[1]
    clock_slew = float(sys.argv[2]) * NS
    enable_slew = float(sys.argv[3]) * NS
    tag = sys.argv[4]
    offsets = [float(x) * PS for x in sys.argv[5].split(",")] if "," in sys.argv[5] else None
    if offsets is None:
        low, high, step = (float(x) for x in sys.argv[5].split(":"))
        offsets = [round(v, 4) * PS for v in np.arange(low, high + step / 2, step)]
    rows, seconds, t = run(case, clock_slew, enable_slew, offsets, tag)
    out = HERE / "results" / f"{case}_{clock_slew / NS:g}_{enable_slew / NS:g}.jsonl"
    out.parent.mkdir(exist_ok=True)
    with open(out, "a") as handle:
        for row in rows:
            row["tag"] = tag
            handle.write(json.dumps(row) + "\n")
    with open(HERE / "results" / "seconds.jsonl", "a") as handle:
        handle.write(json.dumps({"case": case, "clock_slew": clock_slew, "enable_slew": enable_slew,
                                 "tag": tag, "transients": len(offsets), "seconds": seconds,
                                 "timeline": t}) + "\n")
    for row in rows:
        if "error" in row:
            print(f"{row['off'] / PS:9.2f}  {row['error']}")
            continue
        delay = ""
        if row["q_rise_last"] is not None and row["clock_50"] is not None:
            delay = f"{(row['q_rise_last'] - row['clock_50']) / PS:8.2f}"
        print(f"{row['off'] / PS:9.2f} q_read {row['q_read']:7.4f} q_max {row['q_max']:7.4f} "
              f"m_edge {row['master_at_edge']:6.3f} m_read {row['master_read']:6.3f} "
              f"{'ok' if row['complete'] else 'SHORT'} {delay}")
    print(f"ngspice seconds {seconds:.1f} for {len(offsets)} transients")


if __name__ == "__main__":
    main()
