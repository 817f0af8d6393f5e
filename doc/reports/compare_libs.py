#!/usr/bin/env python3
# usage: compare_libs.py OLD.lib NEW.lib

import re
import sys


def fail(message):
    sys.exit("compare_libs.py: " + message)


def numbers(text):
    try:
        return [float(value) for value in re.split(r"[,\s\\]+", text.replace('"', " ")) if value]
    except ValueError:
        fail("a value that is not a number in " + text[:60])


def groups(text, keyword):
    """(name, body) of every group KEYWORD (name) { ... } at any depth, by brace counting"""
    out = []
    for match in re.finditer(keyword + r"\s*\(([^)]*)\)\s*\{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            fail("unclosed group " + keyword + " " + match.group(1))
        out.append((match.group(1).strip().strip('"'), text[match.end():at - 1]))
    return out


def attribute(body, name):
    match = re.search(name + r'\s*:\s*"?([^";]+)"?\s*;', body)
    return match.group(1).strip() if match else ""


def index(body, name):
    match = re.search(name + r'\s*\(\s*"([^"]*)"\s*\)', body)
    return numbers(match.group(1)) if match else []


def tables(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(str(error))
    out = {}
    for cell, cell_body in groups(text, r"\bcell"):
        for pin, pin_body in groups(cell_body, r"\bpin"):
            for _, timing in groups(pin_body, r"\btiming"):
                arc = (cell, pin, attribute(timing, "related_pin"), attribute(timing, "timing_type"))
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                             "rise_constraint", "fall_constraint"):
                    for _, body in groups(timing, r"\b" + kind):
                        index_1, index_2 = index(body, "index_1"), index(body, "index_2")
                        if not index_1:
                            fail(f"{path}: {arc} {kind} has no index_1")
                        match = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
                        if not match:
                            fail(f"{path}: {arc} {kind} has no values")
                        out[arc + (kind,)] = (index_1, index_2, numbers(match.group(1)))
    if not out:
        fail(path + " holds no timing table")
    return out


def main():
    if len(sys.argv) != 3:
        fail("usage: compare_libs.py OLD.lib NEW.lib")
    old, new = tables(sys.argv[1]), tables(sys.argv[2])
    if set(old) != set(new):
        fail("the files hold different tables: " + str(sorted(set(old) ^ set(new))[:4]))
    worst = {}
    for key in sorted(old):
        (old_1, old_2, old_values), (new_1, new_2, new_values) = old[key], new[key]
        if old_1 != new_1 or old_2 != new_2 or len(old_values) != len(new_values):
            fail(f"{key} has another index")
        kind = "constraint" if key[4].endswith("constraint") else "transition" if "transition" in key[4] else "delay"
        for position, (a, b) in enumerate(zip(old_values, new_values)):
            difference = (b - a) * 1000
            if kind not in worst or abs(difference) > abs(worst[kind][0]):
                worst[kind] = (difference, key, position)
    for kind in ("delay", "transition", "constraint"):
        if kind in worst:
            difference, key, position = worst[kind]
            print(f"{kind}: largest difference {difference:+.3f} ps, {'/'.join(key[1:])} value {position}")


if __name__ == "__main__":
    main()
