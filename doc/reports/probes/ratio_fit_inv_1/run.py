#!/usr/bin/env python3
import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parent
source = Path('/tmp/probe/extracted/sky130_fd_sc_hd__inv_1.spice')
liberty = Path('/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib')
shifts_mV = [0, 20, 47.81, 60, 80]
settle_ns = 20.0
workers = 2


def read_grid():
    text = liberty.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    table = cell[cell.index('cell_fall ('):]
    def index(name):
        found = re.search(name + r'\("([^"]*)"\)', table)
        return [float(value) for value in found.group(1).split(',')]
    return index('index_1'), index('index_2')


def aged_netlist(shift_mV):
    # the pmos of this extraction is X1, not X0
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0] == 'X1' and 'pfet' in words[5]:
            words[2] = 'A_nbti_X1'
            lines.append(' '.join(words))
            lines.append(f'Vnbti_X1 A_nbti_X1 A DC {shift_mV / 1000:.17g}')
        else:
            lines.append(line)
    path = root / 'netlists' / f'inv_1_{shift_mV:g}mV.spice'
    path.write_text('\n'.join(lines) + '\n')
    return path


def run(deck):
    start = time.monotonic()
    done = subprocess.run(['ngspice', '-b', str(deck)], cwd=root, capture_output=True, text=True)
    seconds = time.monotonic() - start
    deck.with_suffix('.log').write_text(done.stdout + done.stderr)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith('result')]
    return done.returncode, seconds, rows


def main():
    slews, loads = read_grid()
    (root / 'netlists').mkdir(exist_ok=True)
    (root / 'runs').mkdir(exist_ok=True)
    tran = (root / 'tran.sp.tpl').read_text()
    dc = (root / 'dc.sp.tpl').read_text()

    jobs = []
    for shift in shifts_mV:
        netlist = aged_netlist(shift)
        deck = root / 'runs' / f'dc_{shift:g}mV.sp'
        deck.write_text(dc.format(shift_mV=f'{shift:g}', root=root, netlist=netlist))
        jobs.append(('dc', shift, None, deck))
        for slew in slews:
            ramp = slew / 0.6
            rise_start = 1.0
            rise_end = rise_start + ramp
            fall_start = rise_end + settle_ns
            fall_end = fall_start + ramp
            stop = fall_end + settle_ns
            step = min(0.02, slew / 10)
            deck = root / 'runs' / f'tran_{shift:g}mV_{slew:g}ns.sp'
            deck.write_text(tran.format(
                shift_mV=f'{shift:g}', slew_ns=f'{slew:g}', root=root, netlist=netlist,
                rise_start=f'{rise_start:.9g}n', rise_end=f'{rise_end:.9g}n',
                fall_start=f'{fall_start:.9g}n', fall_end=f'{fall_end:.9g}n',
                stop=f'{stop:.9g}n', end_check=f'{stop - 0.1:.9g}n', step=f'{step:.9g}n',
                first_load=f'{loads[0]}p', loads=' '.join(f'{load}p' for load in loads)))
            jobs.append(('tran', shift, slew, deck))

    start = time.monotonic()
    with ThreadPoolExecutor(workers) as pool:
        outcomes = list(pool.map(lambda job: run(job[3]), jobs))
    elapsed = time.monotonic() - start

    results = {'slews_ns': slews, 'loads_pF': loads, 'shifts_mV': shifts_mV,
               'switch_V': {}, 'cell_fall_ns': {}, 'cell_rise_ns': {}, 'failures': [],
               'unsettled': [], 'transients': 0, 'ngspice_s': 0.0, 'elapsed_s': elapsed}
    for (kind, shift, slew, deck), (code, seconds, rows) in zip(jobs, outcomes):
        results['ngspice_s'] += seconds
        key = f'{shift:g}'
        if kind == 'dc':
            if code != 0 or len(rows) != 1:
                results['failures'].append(deck.name)
                continue
            results['switch_V'][key] = float(rows[0][0])
            continue
        expected = len(loads)
        if code != 0 or len(rows) != expected:
            results['failures'].append(deck.name)
        fall = results['cell_fall_ns'].setdefault(key, {})
        rise = results['cell_rise_ns'].setdefault(key, {})
        fall[f'{slew:g}'] = [None] * expected
        rise[f'{slew:g}'] = [None] * expected
        for column, row in enumerate(rows):
            results['transients'] += 1
            if len(row) != 5:
                results['failures'].append(f'{deck.name} {row[0]}')
                continue
            cell_fall, cell_rise, low, end = (float(value) for value in row[1:])
            if low > 0.016 or end < 1.584:
                results['unsettled'].append([deck.name, row[0], low, end])
            fall[f'{slew:g}'][column] = cell_fall * 1e9
            rise[f'{slew:g}'][column] = cell_rise * 1e9

    (root / 'results.json').write_text(json.dumps(results, indent=1))
    print(f"transients {results['transients']}, ngspice {results['ngspice_s']:.1f} s, "
          f"elapsed {elapsed:.1f} s, failures {results['failures']}, unsettled {len(results['unsettled'])}")


if __name__ == '__main__':
    main()
