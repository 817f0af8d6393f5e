#!/usr/bin/env python3

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

DECK_REPORTS = [
    ("fresh", "characterise.fresh.json"),
    ("first training shift", "characterise.first_shift.json"),
    ("later shifts", "characterise.later_shifts.json"),
]


def fail(message):
    sys.exit("release_report.py: " + message)


def read_json(path):
    if not path.exists():
        fail(f"{path} is missing")
    with path.open() as handle:
        return json.load(handle)


def table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for number, row in enumerate([headers] + rows):
        for column, cell in enumerate(row):
            lead = "   * - " if column == 0 else "     - "
            lines.append(lead + str(cell))
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def signoff_section(report, cells):
    rows = []
    for check_name, check in report["checks"].items():
        items = check.get("items", [])
        if not items:
            rows.append([check_name, "", "no item", check["status"]])
            continue
        owners = [short(cell) for cell in cells] + ["library"]
        counts = {owner: [0, 0, []] for owner in owners}
        for item in items:
            owner = next((short(cell) for cell in cells if item["name"].startswith(cell + "/")), "library")
            counts[owner][1] += 1
            if item["status"] == "pass":
                counts[owner][0] += 1
            else:
                counts[owner][2].append(item["name"])
        for owner in owners:
            passed, total, others = counts[owner]
            if total:
                shown = ", ".join(others[:4]) + (f" and {len(others) - 4} more" if len(others) > 4 else "")
                rows.append([check_name, owner, f"{passed} of {total}", shown or "none"])
    text = heading("Sign-off items per cell", "-") + "\n"
    figures = ", ".join(f"{name} {value:.2f}" for name, value in sorted(report["figures"].items()))
    text += (f"The sign-off run ended in SIGNOFF {report['verdict']}, with every item that did not pass on "
             f"signoff/pending. An item whose name begins with a cell is counted for that cell over every corner, "
             f"and every other item for the library (the missing cells, the rebuilt files, the faults). "
             f"Figures: {figures}.\n\n")
    return text + table(["Check", "Cell", "Passed", "Not passed"], rows)


def reference_section(csv_path, cells):
    if not csv_path.exists():
        fail(f"{csv_path} is missing")
    with csv_path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{csv_path} holds no points")
    needed = {"cell", "arc", "timing_type", "table", "own_ps", "kit_ps"}
    if not needed <= set(rows[0].keys()):
        fail(f"{csv_path} lacks the columns {sorted(needed - set(rows[0].keys()))}")
    out = []
    for cell in cells:
        tables = {}
        for row in rows:
            if row["cell"] != cell:
                continue
            kit = float(row["kit_ps"])
            if kit == 0:
                fail(f"{csv_path}: a kit value of zero in {row['arc']} {row['table']} of {cell}")
            error = abs(float(row["own_ps"]) - kit) / abs(kit) * 100
            tables.setdefault(f"{row['arc']} {row['timing_type']} {row['table']}", []).append(error)
        if not tables:
            fail(f"{csv_path} has no point of {cell}")
        for name, values in sorted(tables.items()):
            out.append([short(cell), name, len(values), f"{statistics.median(values):.2f}%"])
        for group, constraint in (("delay and slew tables", False), ("constraint tables", True)):
            members = [value for name, values in tables.items() if name.endswith("_constraint") == constraint
                       for value in values]
            if members:
                out.append([short(cell), group, len(members), f"{statistics.median(members):.2f}%"])
    text = heading("Fresh tables against the kit", "-") + "\n"
    text += ("The median of the absolute error of each fresh table against the kit's table at the same points, from "
             "the points of the sign-off command's reference check (its models/reference CSV), as (own minus kit) "
             "over kit.\n\n")
    return text + table(["Cell", "Table", "Points", "Median error"], out)


def validation_section(report, cells):
    rows = []
    for check in report["checks"]:
        if check["cell"] not in cells:
            continue
        for summary in check["classes"]:
            value = summary["worst_value"]
            increment = summary["worst_increment"]
            rows.append([short(check["cell"]), f"{check['age']} ({check['shift_mV']} mV)", summary["klass"]
                         if "klass" in summary else summary["class"], summary["points"], summary["failed"],
                         f"{value['value_error_ps']:+.3f} of {value['value_limit_ps']:.3f} ps, "
                         f"{value['arc']} {value['table']} [{value['index_1']}][{value['index_2']}]",
                         f"{increment['increment_error_ps']:+.3f} of {increment['increment_limit_ps']:.3f} ps, "
                         f"{increment['arc']} {increment['table']} [{increment['index_1']}][{increment['index_2']}]"])
    if not rows:
        fail("the validation report names none of the release cells")
    text = heading("Validation at the unseen shift", "-") + "\n"
    text += ("The fitted tables, before the floor, against a direct run at the shift of each validated age. The worst "
             "point of a class uses the greatest share of its limit.\n\n")
    text += table(["Cell", "Age", "Class", "Points", "Failed", "Worst value error", "Worst increment error"], rows)
    if "left_out" not in report:
        fail("the validation report has no list of the arcs left out")
    left_out = [entry for entry in report["left_out"] if entry["cell"] in cells]
    if not left_out:
        return text + "\nNo arc was left out of the aged libraries.\n"
    text += ("\nThe corner leaves out its misses, so each arc with a failed point is left out of every aged library and "
             "derate file of the corner and kept in the fresh library, and stands on signoff/pending. The worst point "
             "uses the greatest share of either limit.\n\n")
    rows = []
    for entry in left_out:
        worst = entry["worst"]
        rows.append([short(entry["cell"]), entry["arc"], entry["age"], entry["failed"],
                     f"{worst['table']} [{worst['index_1']}][{worst['index_2']}]",
                     f"{worst['value_error_ps']:+.3f} of {worst['value_limit_ps']:.3f} ps",
                     f"{worst['increment_error_ps']:+.3f} of {worst['increment_limit_ps']:.3f} ps"])
    return text + table(["Cell", "Arc left out", "Age", "Failed points", "Worst point", "Value error",
                         "Increment error"], rows)


def deck_section(reports_folder, tables_folder, corner):
    rows = []
    seconds = 0.0
    for phase, name in DECK_REPORTS:
        for deck in read_json(reports_folder / name):
            seconds += deck["ngspice_seconds"]
            transients = deck["delay_points"] + round(deck["constraint_points"] *
                                                      deck["transients_per_constraint_point_mean"])
            clears = 0
            if deck["constraint_points"] == 0 or deck["corner"] != corner:
                label = f"{deck['corner']}, {deck['models']} models, delays only"
            else:
                label = deck["corner"]
                shift = deck["shift_mV"]
                folder = "0mV" if shift == 0 else f"{shift:g}mV"
                tables = read_json(tables_folder / corner / folder / (deck["cell"] + ".json"))
                for arc in tables["arcs"]:
                    if arc["timing_type"] == "clear":
                        entries = sum(len(row) for row in arc["tables"][0]["values"])
                        clears = 4 * entries
                transients += clears
            rows.append([phase, short(deck["cell"]), label, f"{deck['shift_mV']:g}", f"{deck['ngspice_seconds']:.0f}",
                         deck["delay_points"], clears, deck["constraint_points"],
                         f"{deck['transients_per_constraint_point_mean']:.1f}",
                         deck["transients_per_constraint_point_max"], transients])
    text = heading("Decks", "-") + "\n"
    text += ("Time and transients of each deck. A delay point takes one transient in each of its side states (six for sdfxtp_2), a clear side state one, and "
             "the transients of the searches are counted from their mean. The capacitance transients (one per input) "
             "and the stress decks are not counted.\n\n")
    return text + table(["Phase", "Cell", "Corner", "Shift (mV)", "ngspice (s)", "Delay transients", "Clear transients",
                         "Constraint points", "Mean transients", "Most transients", "Transients"], rows), seconds


def cost_section(reports_folder, corner, cells):
    """ngspice time and transients per search of each cell at the release corner, by phase"""
    per_cell = {cell: {} for cell in cells}
    for phase, name in DECK_REPORTS:
        for deck in read_json(reports_folder / name):
            if deck["cell"] not in per_cell or deck["corner"] != corner:
                continue
            entry = per_cell[deck["cell"]].setdefault(phase, [0.0, 0, 0.0])
            entry[0] += deck["ngspice_seconds"]
            entry[1] += deck["constraint_points"]
            entry[2] += deck["constraint_points"] * deck["transients_per_constraint_point_mean"]
    rows = []
    for cell in cells:
        phases = per_cell[cell]
        missing = [phase for phase, _ in DECK_REPORTS if phase not in phases]
        if missing:
            fail(f"no deck of {cell} at {corner} in the phases {missing}")
        seconds = sum(entry[0] for entry in phases.values())
        means = []
        for phase, _ in DECK_REPORTS:
            _, searches, transients = phases[phase]
            means.append(f"{transients / searches:.1f}" if searches else "no search")
        rows.append([short(cell), f"{seconds / 3600:.2f}", phases["fresh"][1]] + means)
    text = heading("Cost per cell", "-") + "\n"
    text += (f"ngspice time of each cell's decks at {corner} over every shift, its searches per shift, and the mean "
             "transients per search of the fresh decks, of the first training shift (the first aged searches, "
             "bracketed from the fresh values) and of the later shifts. The workers ran the cells side by side, so "
             "the wall time is given for the whole run only.\n\n")
    return text + table(["Cell", "ngspice (h)", "Searches per shift", "Transients per search, fresh",
                         "first aged", "later aged"], rows)


def points_section(tables_folder, corner, cells):
    """the written index of every arc of each cell, from the fresh tables of the run"""
    rows = []
    for cell in cells:
        tables = read_json(tables_folder / corner / "0mV" / (cell + ".json"))
        for arc in tables["arcs"]:
            sizes = set()
            for entry in arc["tables"]:
                size = f"{len(entry['index_1'])}"
                if entry.get("index_2"):
                    size += f" by {len(entry['index_2'])}"
                sizes.add(size)
            rows.append([short(cell), f"{arc['pin']}/{arc['related_pin']}/{arc['timing_type']}",
                         ", ".join(entry["name"] for entry in arc["tables"]), " and ".join(sorted(sizes))])
    text = heading("Points per table", "-") + "\n"
    text += "The index each fresh table was characterised on, index_1 by index_2, for every table of the arc.\n\n"
    return text + table(["Cell", "Arc", "Tables", "Points"], rows)


def read_record(path, cells):
    """the deck record of the release: for each cell, the run that made it, its ngspice hours and the
    signature of each deck; a cell of the release without its record, or a garbled entry, fails"""
    if not path.exists():
        fail(f"{path} is missing")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    entries = record.get("cell")
    if not isinstance(record.get("run"), str) or not isinstance(entries, list) or not entries:
        fail(f"{path}: no run or no [[cell]] entry")
    by_cell = {}
    for entry in entries:
        for key in ("name", "corner", "run", "ngspice_hours", "deck"):
            if key not in entry:
                fail(f"{path}: an entry lacks {key}")
        if not isinstance(entry["ngspice_hours"], (int, float)) or entry["ngspice_hours"] <= 0:
            fail(f"{path}: {entry['name']} has no positive ngspice_hours")
        for deck in entry["deck"]:
            if not re.fullmatch(r"[0-9a-f]{16}", str(deck.get("signature", ""))):
                fail(f"{path}: the deck {deck.get('name')} of {entry['name']} has no signature of 16 hexadecimal digits")
        by_cell.setdefault(entry["name"], []).append(entry)
    missing = [cell for cell in cells if cell not in by_cell]
    if missing:
        fail(f"{path} has no record of {', '.join(missing)}")
    return record["run"], [entry for cell in cells for entry in by_cell[cell]]


def record_section(path, cells):
    run, entries = read_record(path, cells)
    sums = {}
    for entry in entries:
        sums[entry["corner"]] = sums.get(entry["corner"], 0.0) + entry["ngspice_hours"]
    text = heading("Decks behind lib/release", "-") + "\n"
    text += (f"From build/reports/decks.toml, which this run ({run}) wrote and which is committed as "
             "lib/release/decks.toml: for each cell, the run that made its tables, the ngspice hours of its decks "
             "and the signature of each deck (Characterisation method, Deck signatures). A later release that "
             "carries a cell checks these signatures first. ")
    text += " ".join(f"The runs named here for the cells of lib/release at {corner} add up to {hours:.2f} CPU-hours "
                     f"of ngspice decks." for corner, hours in sums.items()) + "\n\n"
    rows = []
    for entry in entries:
        decks = ", ".join(f"{deck['name']} {deck['signature']}" for deck in entry["deck"])
        rows.append([short(entry["name"]), entry["corner"], entry["run"], f"{entry['ngspice_hours']:.2f}", decks])
    return text + table(["Cell", "Corner", "Run", "ngspice (h)", "Deck signatures"], rows), sums


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--run", help="how the run is named in the report, with its date and time")
    parser.add_argument("--elapsed", type=float, help="wall time of the release run, s")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out")
    parser.add_argument("--note", default="", help="a sentence on the conditions of the run")
    parser.add_argument("--title", help="the report's title, where a run of some cells is reported apart")
    parser.add_argument("--record-only", metavar="DECKS_TOML",
                        help="read this deck record alone and print its CPU-hours per corner")
    arguments = parser.parse_args()

    if arguments.record_only:
        _, sums = record_section(Path(arguments.record_only), arguments.cells)
        for corner, hours in sums.items():
            print(f"{corner}: {hours:.2f} CPU-hours of ngspice decks over the runs of the cells")
        return
    for name in ("run", "elapsed", "workers", "out"):
        if getattr(arguments, name) is None:
            fail(f"--{name} is needed for the whole report")

    root = Path(arguments.root)
    reports = root / "build" / "reports"
    signoff = read_json(root / "build" / "signoff" / "rivet-age" / "report.json")
    validation = read_json(reports / f"validate.{arguments.corner}.json")
    decks, seconds = deck_section(reports, root / "build" / "tables", arguments.corner)

    title = arguments.title or f"Release at {arguments.corner}"
    text = heading(title, "=") + "\n"
    text += (f"Generated by ``doc/reports/release_report.py`` from {arguments.run}, which ran "
             f"``rivet-age run config/release.toml`` on {arguments.workers} workers and then "
             f"``signoff run signoff/rivet-age.toml``. The release holds {', '.join(arguments.cells)}. "
             f"The run took {arguments.elapsed / 60:.0f} min of wall time, and its decks "
             f"{seconds / 3600:.2f} CPU-hours of ngspice, against the bound of 6 and the goal of 2 for the whole "
             f"release (Specification, Budgets). The stress decks and the sign-off are not in that figure. {arguments.note}\n\n")
    text += signoff_section(signoff, arguments.cells) + "\n"
    reference = root / "build" / "signoff" / "rivet-age" / "models" / f"reference.{arguments.corner}.csv"
    text += reference_section(reference, arguments.cells) + "\n"
    text += validation_section(validation, arguments.cells) + "\n"
    text += cost_section(reports, arguments.corner, arguments.cells) + "\n"
    text += points_section(root / "build" / "tables", arguments.corner, arguments.cells) + "\n"
    record, _ = record_section(reports / "decks.toml", arguments.cells)
    text += record + "\n"
    text += decks
    Path(arguments.out).write_text(text)
    print("wrote " + arguments.out)


if __name__ == "__main__":
    main()
