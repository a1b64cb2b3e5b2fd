#!/usr/bin/env python3
"""The figures that the impulse, tone and wakeup benches print, read off VOUT samples."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar


class MeasureError(Exception):
    pass


# ---- records ----

def read_record(path):
    """A two-column text record (time, value) as ngspice's wrdata writes it; strictly parsed."""
    return read_table(path, 2)


def samples(record, times):
    """The record's value at each time, by linear interpolation; every time must lie inside it."""
    t, v = record[:, 0], record[:, 1]
    times = np.asarray(times, float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times {times.min():.4g}..{times.max():.4g} s fall outside the record "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def clock_samples(record, period, first_edge, lead, first, count):
    """w(n) for n = first .. first+count-1: VOUT `lead` seconds before rising edge n+1."""
    n = np.arange(first, first + count)
    return samples(record, first_edge + (n + 1) * period - lead)


# ---- impulse ----

def _damped_cosine(d, starts, lower, upper, what, extra=None, strict=True):
    """Fit d(k) = rad^k (a cos(w k) + b sin(w k)) + baseline by variable projection: least
    squares over (w, rad) from each start, with a, b and the baseline's weights solved linearly;
    extra(k) gives the baseline's columns. Returns w, rad, a, b and the residual's sum of squares;
    a fit that does not converge is an error, unless strict is False (a scan that only compares
    costs)."""
    k = np.arange(len(d))
    columns = extra(k) if extra is not None else []

    def basis(w, rad):
        env = rad ** k
        return np.column_stack([env * np.cos(w * k), env * np.sin(w * k)] + columns)

    def residual(x):
        b = basis(*x)
        return b @ np.linalg.lstsq(b, d, rcond=None)[0] - d

    fits = [least_squares(residual, start, bounds=(lower, upper), xtol=1e-14, ftol=1e-14, gtol=1e-14)
            for start in starts]
    best = min(fits, key=lambda fit: fit.cost)
    if strict and not best.success:
        raise MeasureError(f"the {what} fit did not converge: {best.message}")
    coefficients = np.linalg.lstsq(basis(*best.x), d, rcond=None)[0]
    w, rad = best.x
    return float(w), float(rad), float(coefficients[0]), float(coefficients[1]), 2 * float(best.cost)


# The pulse also moves each pair's common mode, which VOUT carries with no commutation sign: in the
# difference record it is a slow term beside the resonance, settling through the common-mode loop
# (review V3). Each fit carries it, so that it is not read as a pole.

def _joint_baseline(k):
    """An offset and a slope for each path's samples (even and odd k)."""
    even = (k % 2 == 0).astype(float)
    return [even, 1 - even, even * k, (1 - even) * k]


def _fit_joint(d):
    """A r^k cos(theta k + phi) over all samples; returns theta, r, A."""
    starts = [(theta, r) for theta in (math.pi / 2 - 0.02, math.pi / 2, math.pi / 2 + 0.02) for r in (0.98, 0.995, 0.999)]
    theta, r, a, b, _ = _damped_cosine(d, starts, (0.05, 0.5), (math.pi - 0.05, 1.2), "joint", _joint_baseline)
    return theta, r, math.hypot(a, b)


def _fit_path(d, omega):
    """rho^m (alpha cos(Om m) + beta sin(Om m)) + c + e q^m for one path's samples, Om starting at
    twice the joint theta; returns rho, alpha (the envelope at the path's first sample).

    The settling factor q of the common-mode term is scanned on a grid and refined, with the rest
    fitted at each q: near q = 1 the term is almost the offset, so q itself is poorly defined, but
    the pole is not."""
    starts = [(omega, rho) for rho in (0.95, 0.99, 0.998)]
    bounds = ((omega - 0.5, 0.2), (omega + 0.5, 1.5))

    def fit(q, strict=False):
        return _damped_cosine(d, starts, *bounds, "path", lambda k: [np.ones(len(k)), q ** k], strict)

    grid = np.linspace(0.0, 0.995, 25)
    costs = [fit(q)[4] for q in grid]
    i = int(np.argmin(costs))
    refined = minimize_scalar(lambda q: fit(q)[4], bounds=(grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]),
                              method="bounded", options={"xatol": 1e-6})
    q = refined.x if refined.success and refined.fun <= costs[i] else grid[i]
    _, rho, alpha, _, _ = fit(q, strict=True)
    return rho, alpha


def impulse_figures(d, pulse, fs, first=0):
    """Figures of the difference record d(n), n = first, first+1, ...: path A is active in even
    clocks n and path B in odd ones."""
    d = np.asarray(d, float)
    if len(d) < 40:
        raise MeasureError(f"{len(d)} samples: the impulse fit needs at least 40")
    if not pulse or not math.isfinite(pulse):
        raise MeasureError("the pulse amplitude must be a non-zero number")
    if np.max(np.abs(d)) < 1e-3 * abs(pulse):
        raise MeasureError("the pulsed and unpulsed records do not differ: no response to fit")
    theta, r, amp = _fit_joint(d)
    out = {"fc_hz": theta * fs / (2 * math.pi), "joint_radius": r}
    peaks = []
    for parity in (0, 1):
        name = "a" if (first + parity) % 2 == 0 else "b"
        rho, alpha = _fit_path(d[parity::2], (2 * theta) % (2 * math.pi))
        radius = math.sqrt(rho)
        gain = abs(alpha / pulse)
        # A path that does not decay has no steady peak; it is given the gain that its own
        # samples build up, so that a dead path (gain near 0) can't pass on an endless resonance.
        count = len(d[parity::2])
        peak = gain / (1 - rho) if rho < 1 else gain * (count if rho == 1 else (rho ** count - 1) / (rho - 1))
        out[f"radius_{name}"] = radius
        out[f"gain_{name}"] = gain
        out[f"peak_gain_db_{name}"] = 20 * math.log10(peak) if peak > 0 else -math.inf
        peaks.append((peak, radius))
    # The worse path sets both figures. For the radius that is the one outside the unit circle if
    # either is (a growing path), else the lower one; for the peak gain, the lower one.
    radii = [radius for _, radius in peaks]
    out["pole_radius"] = max(radii) if max(radii) > 1 else min(radii)
    worst_peak = min(peak for peak, _ in peaks)
    out["peak_gain_db"] = 20 * math.log10(worst_peak) if worst_peak > 0 else -math.inf
    return out


# ---- tone ----

def tone_line(x, freq, fs):
    """Complex amplitude of the component at freq in the samples x (window of whole periods)."""
    n = np.arange(len(x))
    cycles = freq * len(x) / fs
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{len(x)} samples hold {cycles:.3f} periods of {freq:g} Hz, not a whole number")
    return 2 * np.mean(np.asarray(x) * np.exp(-2j * math.pi * freq * n / fs))


def tone_figures(x, amp, freq, fs):
    """Gain at freq and the image at fs/2 - freq, from samples with the idle run already subtracted."""
    if not amp or not math.isfinite(amp):
        raise MeasureError("the tone amplitude must be a non-zero number")
    main = abs(tone_line(x, freq, fs))
    image = abs(tone_line(x, fs / 2 - freq, fs)) if abs(fs / 2 - freq - freq) > 1e-9 else 0.0
    if main <= 0:
        raise MeasureError("no output at the tone's frequency")
    return {"gain_db": 20 * math.log10(main / abs(amp)),
            "image_dbc": 20 * math.log10(image / main) if image > 0 else -math.inf,
            "freq_hz": peak_frequency(x, fs)}


def peak_frequency(x, fs):
    """The frequency of the strongest component, refined by a sinusoid fit around the DFT peak."""
    x = np.asarray(x, float) - np.mean(x)
    spectrum = np.abs(np.fft.rfft(x * np.hanning(len(x)), 64 * len(x)))
    f0 = np.argmax(spectrum) * fs / (64 * len(x))
    n = np.arange(len(x))

    def residual(p):
        return p[1] * np.cos(2 * math.pi * p[0] * n / fs) + p[2] * np.sin(2 * math.pi * p[0] * n / fs) - x

    fit = least_squares(residual, [f0, np.std(x), 0.0], xtol=1e-14, ftol=1e-14)
    return float(fit.x[0])


def read_figures(path, names=()):
    """The 'name = number' lines that a bench or a deck printed: every line one figure, no name
    twice, every name asked for there, each finite."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    figures = {}
    for row, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or not name or value is None or name in figures:
            raise MeasureError(f"{path}:{row}: not a figure: {line.strip()[:60]!r}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing or not figures:
        raise MeasureError(f"{path}: no {', '.join(missing) or 'figures'}")
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError(f"{path}: a figure is not finite")
    return figures


# ---- wake-up ----

def read_table(path, columns):
    """A record of several columns (time first), as wrdata writes with wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, not {columns}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: too short, not finite, or time runs backwards")
    return data


def rising(t, v, level, after):
    """Times where v crosses level upwards after the time `after` (linear interpolation)."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def wakeup_figures(data, release, period, lead, level, count=8):
    """One wake-up run: columns time, VOUT, READY, then the four OTA outputs A.P A.N B.P B.N.

    The run wakes once from a clean start (reference), is put to sleep at a peak of a full-scale
    burst, and released at `release`. t_ready_us: release to READY. settle_mv: the worst OTA output
    at READY against its reset level (its value at the end of its next idle clock: path B is idle
    in clock 0, path A in clock 1). residue_mv: the worst VOUT sample of the `count` clocks after
    READY against the same samples after the clean wake-up.
    """
    t, vout, ready = data[:, 0], data[:, 1], data[:, 2]
    edges = rising(t, ready, level, 0.0)
    first, again = edges[0] if edges else None, [e for e in rising(t, ready, level, release)]
    if first is None or first >= release or not again:
        raise MeasureError("READY did not rise once before the release and once after it")
    t_ready = again[0]
    settle = 0.0
    for column, idle_clock in ((3, 1), (4, 1), (5, 0), (6, 0)):
        reset_level = samples(data[:, [0, column]], [t_ready + (idle_clock + 1) * period - lead])[0]
        at_ready = samples(data[:, [0, column]], [t_ready - 10e-9])[0]
        settle = max(settle, abs(at_ready - reset_level))
    n = np.arange(count)
    woken = samples(data[:, [0, 1]], t_ready + (n + 1) * period - lead)
    clean = samples(data[:, [0, 1]], first + (n + 1) * period - lead)
    return {"t_ready_us": (t_ready - release) * 1e6, "settle_mv": settle * 1e3,
            "residue_mv": float(np.max(np.abs(woken - clean))) * 1e3}


# ---- command line ----

def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.10g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--period", type=float, required=True, help="clock period, s")
    common.add_argument("--first-edge", type=float, required=True, help="time of rising edge n = 0, s")
    common.add_argument("--lead", type=float, required=True, help="sample this long before the next rising edge, s")
    common.add_argument("--first", type=int, required=True, help="first clock n of the fit or window")
    common.add_argument("--count", type=int, required=True, help="number of clocks")
    imp = sub.add_parser("impulse", parents=[common])
    imp.add_argument("--pulsed", required=True)
    imp.add_argument("--unpulsed", required=True)
    imp.add_argument("--pulse", type=float, required=True, help="input pulse amplitude, V")
    ton = sub.add_parser("tone", parents=[common])
    ton.add_argument("--run", required=True, help="record with the tone on VIN")
    ton.add_argument("--idle", help="record with VIN at VREF, subtracted (needed at fs/4, where the "
                     "P/N offset line lies)")
    ton.add_argument("--amp", type=float, required=True, help="tone amplitude, V")
    ton.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    ton.add_argument("--prefix", default="", help="prefix of the printed names")
    wak = sub.add_parser("wakeup")
    wak.add_argument("--period", type=float, required=True, help="clock period, s")
    wak.add_argument("--lead", type=float, required=True, help="sample this long before the next rising edge, s")
    wak.add_argument("--level", type=float, required=True, help="READY's logic threshold, V")
    wak.add_argument("--run", nargs=2, action="append", metavar=("RECORD", "RELEASE"), required=True,
                     help="a run's record and its PD release time, s; the worst of all runs is printed")
    args = parser.parse_args(argv)
    try:
        fs = 1 / args.period
        if args.what == "wakeup":
            runs = [wakeup_figures(read_table(path, 7), float(release), args.period, args.lead, args.level)
                    for path, release in args.run]
            print_figures({name: max(run[name] for run in runs) for name in runs[0]})
            return 0
        if args.count < 1:
            raise MeasureError("--count must be positive")
        window = (args.period, args.first_edge, args.lead, args.first, args.count)
        if args.what == "impulse":
            d = clock_samples(read_record(args.pulsed), *window) - clock_samples(read_record(args.unpulsed), *window)
            print_figures(impulse_figures(d, args.pulse, fs, args.first))
        else:
            x = clock_samples(read_record(args.run), *window)
            if args.idle:
                idle = clock_samples(read_record(args.idle), *window)
                figures = tone_figures(x - idle, args.amp, args.freq, fs)
                figures["fs4_line_mv"] = 1e3 * abs(tone_line(idle, fs / 4, fs))
            elif abs(args.freq - fs / 4) < 1e-6 * fs:
                raise MeasureError("a tone at fs/4 needs the idle record: the offset line lies there")
            else:
                figures = tone_figures(x, args.amp, args.freq, fs)
            print_figures(figures, args.prefix)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
