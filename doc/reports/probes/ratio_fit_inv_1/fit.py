#!/usr/bin/env python3
import json
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parent
results = json.loads((root / 'results.json').read_text())
slews = np.array(results['slews_ns'])
loads = np.array(results['loads_pF'])
training = [0, 20, 60, 80]
unseen = 47.81


def table(arc, shift):
    rows = results[arc][f'{shift:g}']
    return np.array([rows[f'{slew:g}'] for slew in slews]) * 1000


def scaled(values):
    logs = np.log(values)
    return (logs - logs[0]) / (logs[-1] - logs[0])


# dV in mV throughout
x_slew, x_load = np.meshgrid(scaled(slews), scaled(loads), indexing='ij')


def ratio_fit(arc, keep=None):
    fresh = table(arc, 0)
    keep = np.ones(fresh.shape, bool) if keep is None else keep
    basis, target = [], []
    for shift in training:
        ratio = table(arc, shift) / fresh
        for i, j in zip(*np.nonzero(keep)):
            basis.append([shift, shift**2, shift * x_slew[i, j], shift * x_load[i, j]])
            target.append(ratio[i, j] - 1)
    coefficients, *_ = np.linalg.lstsq(np.array(basis), np.array(target), rcond=None)
    a1, a2, a3, a4 = coefficients
    ratio = 1 + a1 * unseen + a2 * unseen**2 + a3 * unseen * x_slew + a4 * unseen * x_load
    return fresh * ratio, coefficients


def point_fit(arc):
    fresh = table(arc, 0)
    shifts = np.array(training, float)
    basis = np.stack([shifts, shifts**2], axis=1)
    change = np.stack([table(arc, shift) - fresh for shift in training])
    coefficients, *_ = np.linalg.lstsq(basis, change.reshape(len(training), -1), rcond=None)
    predicted = np.array([unseen, unseen**2]) @ coefficients
    return fresh + predicted.reshape(fresh.shape)


def summary(name, predicted, direct, mask=None):
    mask = np.ones(direct.shape, bool) if mask is None else mask
    error = (predicted - direct)[mask]
    percent = 100 * error / np.abs(direct[mask])
    points = [(slews[i], loads[j]) for i, j in zip(*np.nonzero(mask))]
    at_ps = points[np.argmax(np.abs(error))]
    at_percent = points[np.argmax(np.abs(percent))]
    print(f'| {name} | {np.max(np.abs(error)):.2f} | {np.median(np.abs(error)):.3f} | '
          f'{np.max(np.abs(percent)):.1f} | {np.median(np.abs(percent)):.3f} | '
          f'{at_ps[0]:g}/{at_ps[1]:g} | {at_percent[0]:g}/{at_percent[1]:g} |')


print('| fit | worst ps | median ps | worst % | median % | worst ps at (ns/pF) | worst % at |')
print('|---|---|---|---|---|---|---|')
for arc, label in (('cell_fall_ns', 'fall'), ('cell_rise_ns', 'rise')):
    direct = table(arc, unseen)
    predicted, coefficients = ratio_fit(arc)
    summary(f'{label}, shared ratio', predicted, direct)
    print(f'<!-- {label} ratio coefficients per mV: {coefficients} -->')
    fresh = table(arc, 0)
    far = np.abs(fresh) > 10
    if not far.all():
        summary(f'{label}, shared ratio, without the near-zero point', predicted, direct, far)
        predicted, coefficients = ratio_fit(arc, far)
        summary(f'{label}, shared ratio refit without the near-zero point', predicted, direct, far)
        print(f'<!-- {label} refit coefficients per mV: {coefficients} -->')
    summary(f'{label}, per point aged minus fresh', point_fit(arc), direct)

print()
fresh = table('cell_fall_ns', 0)
for i, j in zip(*np.nonzero(np.abs(fresh) < 25)):
    values = [table('cell_fall_ns', shift)[i, j] for shift in (0, 20, 47.81, 60, 80)]
    ratios = ' | '.join(f'{value:.1f} ({value / values[0]:.2f})' for value in values)
    print(f'| {slews[i]:g} | {loads[j]:g} | {ratios} |')
