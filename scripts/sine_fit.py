#!/usr/bin/env python3
"""Sine fit and chopper glitch of a transient output

Fits a sine of known frequency, with an offset and a linear drift, to the
differential output of a wrdata table (time, outp, outn and optionally one
chopper phase), and prints the gain against the input's peak. With a phase
column it also prints the depth and width of the output glitch at the chopper
edges inside the window.
"""
import argparse
import math
import os
import statistics
import sys


class TableError(Exception):
    pass


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    width, rows = len(lines[0]), []
    if width < 3:
        raise TableError(f"{path}: needs time, outp and outn columns")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
    return rows


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting"""
    size = len(vector)
    augmented = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(augmented[r][column]))
        if abs(augmented[pivot][column]) < 1e-30:
            raise TableError("the fit is singular: too few points in the window")
        augmented[column], augmented[pivot] = augmented[pivot], augmented[column]
        for row in range(column + 1, size):
            factor = augmented[row][column] / augmented[column][column]
            for k in range(column, size + 1):
                augmented[row][k] -= factor * augmented[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(augmented[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (augmented[row][size] - known) / augmented[row][row]
    return result


def basis(time, frequency, middle, count=1):
    """Sine and cosine of harmonics 1 to count, then offset and drift"""
    omega = 2 * math.pi * frequency
    rows = [math.sin(omega * time), math.cos(omega * time), 1.0, time - middle]
    for harmonic in range(2, count + 1):
        rows += [math.sin(harmonic * omega * time), math.cos(harmonic * omega * time)]
    return rows


def fit(times, values, frequency, count=1):
    """Least squares over the samples, each weighted by its time step"""
    middle = (times[0] + times[-1]) / 2
    size = 2 + 2 * count
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for index, (time, value) in enumerate(zip(times, values)):
        lower = times[index - 1] if index else time
        upper = times[index + 1] if index + 1 < len(times) else time
        weight = (upper - lower) / 2
        row = basis(time, frequency, middle, count)
        for i in range(size):
            right[i] += weight * row[i] * value
            for j in range(i, size):
                normal[i][j] += weight * row[i] * row[j]
    for i in range(size):
        for j in range(i):
            normal[i][j] = normal[j][i]
    coefficients = solve(normal, right)
    return coefficients, middle


def harmonics(times, values, frequency, count):
    """Amplitudes of harmonics 1 to count, fitted together with offset and drift"""
    if times[-1] - times[0] < 0.99 / frequency:
        raise TableError(f"the window holds less than one period of {frequency:g} Hz")
    coefficients, _ = fit(times, values, frequency, count)
    amplitudes = [math.hypot(coefficients[0], coefficients[1])]
    for harmonic in range(2, count + 1):
        position = 4 + 2 * (harmonic - 2)
        amplitudes.append(math.hypot(coefficients[position], coefficients[position + 1]))
    if amplitudes[0] <= 0:
        raise TableError("no signal at the fit frequency")
    return amplitudes


def distortion(amplitudes):
    """THD of harmonics 2 and up, and HD2 and HD3, in dB of the fundamental"""
    def decibels(ratio):
        return 20 * math.log10(max(ratio, 1e-12))
    fundamental = amplitudes[0]
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return {"thd_db": decibels(rest / fundamental),
            "hd2_db": decibels(amplitudes[1] / fundamental),
            "hd3_db": decibels(amplitudes[2] / fundamental)}


def model(coefficients, middle, time, frequency):
    return sum(c * b for c, b in zip(coefficients, basis(time, frequency, middle)))


def edges(times, phase):
    """Times at which the phase crosses half its swing, either way"""
    half = (min(phase) + max(phase)) / 2
    found = []
    for index in range(1, len(times)):
        before, after = phase[index - 1] - half, phase[index] - half
        if before * after < 0:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def glitches(times, values, coefficients, middle, frequency, edge_times, span):
    """Median depth (share of the level) and width at half depth of the drop at each edge"""
    amplitude = math.hypot(coefficients[0], coefficients[1])
    depths, widths = [], []
    for edge in edge_times:
        level = model(coefficients, middle, edge, frequency) - coefficients[2]
        if abs(level) < 0.5 * amplitude:
            continue
        sign = 1 if level > 0 else -1
        drops = [(time, sign * (model(coefficients, middle, time, frequency) - value) / abs(level))
                 for time, value in zip(times, values) if abs(time - edge) <= span]
        if len(drops) < 3:
            continue
        deepest = max(range(len(drops)), key=lambda i: drops[i][1])
        depth = drops[deepest][1]
        depths.append(depth)

        # take the width at half the depth, around the deepest point only
        if depth < 0.01:
            widths.append(0.0)
            continue
        first = last = deepest
        while first > 0 and drops[first - 1][1] > depth / 2:
            first -= 1
        while last + 1 < len(drops) and drops[last + 1][1] > depth / 2:
            last += 1
        widths.append(drops[last][0] - drops[first][0])
    if not depths:
        raise TableError("no chopper edge near a signal peak inside the window")
    return statistics.median(depths), statistics.median(widths), len(depths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?", default="top_out.txt",
                        help="wrdata table; a relative path is taken in $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, default=1e3)
    parser.add_argument("--input-peak", type=float, default=10e-3,
                        help="peak differential input, V")
    parser.add_argument("--start", type=float, default=0.1e-3)
    parser.add_argument("--stop", type=float, default=1.1e-3)
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)
    table = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        rows = [row for row in read_table(table) if args.start <= row[0] <= args.stop]
        if len(rows) < 20:
            raise TableError(f"{len(rows)} samples between {args.start} and {args.stop} s")
        times = [row[0] for row in rows]
        # a shorter window lets the harmonics and the settling pull the amplitude
        if times[-1] - times[0] < 0.99 / args.frequency:
            raise TableError(f"the window holds less than one period of {args.frequency:g} Hz")
        values = [row[1] - row[2] for row in rows]
        coefficients, middle = fit(times, values, args.frequency)
        amplitude = math.hypot(coefficients[0], coefficients[1])
        if amplitude <= 0:
            raise TableError("no signal at the fit frequency")
        print(f"sine_fit: {len(rows)} samples from {times[0] * 1e3:.3f} to {times[-1] * 1e3:.3f} ms, "
              f"amplitude {amplitude * 1e3:.4f} mV, offset {coefficients[2] * 1e3:.3f} mV")
        print(f"{args.prefix}gain_db = {20 * math.log10(amplitude / args.input_peak):.5f}")
        if len(rows[0]) > 3:
            found = [edge for edge in edges(times, [row[3] for row in rows])
                     if times[0] + 2e-6 < edge < times[-1] - 2e-6]
            # refit away from the edges, so the glitches do not pull the reference level
            clean = [(t, v) for t, v in zip(times, values)
                     if all(abs(t - edge) > 2e-6 for edge in found)]
            reference, centre = fit([t for t, _ in clean], [v for _, v in clean], args.frequency)
            depth, width, count = glitches(times, values, reference, centre,
                                           args.frequency, found, 2e-6)
            print(f"sine_fit: glitch median over {count} edges near the peaks")
            print(f"{args.prefix}glitch_depth_pct = {depth * 100:.3f}")
            print(f"{args.prefix}glitch_width_us = {width * 1e6:.4f}")
    except (OSError, TableError) as error:
        print(f"sine_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
