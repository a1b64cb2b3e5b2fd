#!/usr/bin/env python3
"""The figures that the whole-circuit benches print, read off their records."""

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


# ---- path states ----

PULSE_CLOCKS = {"a": 6, "b": 5}   # the clock in which each path integrates the pulse
KAPPA_LIMIT = 0.016               # |fc - fs/4| up to about 250 Hz


def clock_sign(n):
    """c(n): + in clocks 0 and 1 of every four, - in 2 and 3."""
    return np.where(np.asarray(n) % 4 < 2, 1.0, -1.0)


def state_samples(data, period, first_edge, lead, clocks):
    """From a record of time, VOUT, A.P, A.N, B.P, B.N: each column at the end of clocks
    0 .. clocks-1 (`lead` before the next rising edge), as d_a, d_b (OUT_P - OUT_N), cm_a, cm_b
    ((OUT_P + OUT_N) / 2) and vout."""
    if clocks < max(PULSE_CLOCKS.values()) + 20:
        raise MeasureError(f"{clocks} clocks: the fit needs at least 10 active clocks of each path after its pulse")
    last = first_edge + clocks * period - lead
    if data[-1, 0] < last:
        raise MeasureError(f"the record ends at {data[-1, 0]:.6g} s, before the sample of clock {clocks - 1} "
                           f"at {last:.6g} s: it holds fewer than {clocks} clocks")
    times = first_edge + (np.arange(clocks) + 1) * period - lead
    column = [samples(data[:, [0, i]], times) for i in range(1, 6)]
    return {"vout": column[0],
            "d_a": column[1] - column[2], "d_b": column[3] - column[4],
            "cm_a": (column[1] + column[2]) / 2, "cm_b": (column[3] + column[4]) / 2}


def two_path_states(rho, kappa, pulse, clocks, drift=(0.0, 0.0)):
    """y[g, p, n]: path p's state at the end of clock n for a unit gain of path g (the other's 0),
    from the architecture's recursion
        y_p <- rho_p(n) y_p + g_p c(n) u(n-1) + kappa c(n) w(n-1),   w(n) = c(n) y_p,
    with p = n mod 2 active in clock n and u = pulse over clocks 4 and 5 (sampled at edges 5 and 6).
    rho_p(n) = rho_p - drift_p (n / clocks - 1/2): rho_p is the retention at mid-record.
    A path holds its state through its idle clock."""
    out = np.zeros((2, 2, clocks))
    y = [[0.0, 0.0], [0.0, 0.0]]
    w = [0.0, 0.0]
    for n in range(clocks):
        p, c = n % 2, (1.0 if n % 4 < 2 else -1.0)
        kick = c * pulse if n in (5, 6) else 0.0
        r = rho[p] - drift[p] * (n / clocks - 0.5)
        for g in (0, 1):
            y[g][p] = r * y[g][p] + (kick if g == p else 0.0) + kappa * c * w[g]
            w[g] = c * y[g][p]
        out[:, :, n] = y
    return out


def states_figures(s, pulse, fs):
    """Each path's radius and gain from its differential state D = 2y, and fc from both paths,
    out of the samples of state_samples."""
    if not pulse or not math.isfinite(pulse):
        raise MeasureError("the pulse amplitude must be a non-zero number")
    clocks = len(s["d_a"])
    n = np.arange(clocks)
    c = clock_sign(n)
    rows = {"a": n % 2 == 0, "b": n % 2 == 1}

    # states and output
    starts = []
    for name, active in rows.items():
        before, after = active & (n < PULSE_CLOCKS[name]), active & (n >= PULSE_CLOCKS[name])
        d = s[f"d_{name}"][after] * c[PULSE_CLOCKS[name]] * math.copysign(1, pulse)
        if np.any(d < 0):
            raise MeasureError(f"path {name.upper()}: D changes sign or has the wrong sign after the pulse "
                               f"(clock {n[after][np.argmax(d < 0)]}); it must keep the sign of c(n) u")
        if np.any(d < 0.2 * abs(pulse)):
            raise MeasureError(f"path {name.upper()}: D falls to {1e3 * d.min() + 0.0:.3g} mV after the pulse, "
                               f"under a tenth of 2 * pulse")
        # VOUT less the pair's common mode is c(n) D / 2 only if the commutator reads the right
        # half; a wrong half mirrors the response about fs/4, which fc near fs/4 can't show
        state = c[after] * s[f"d_{name}"][after] / 2
        ratio = np.sum((s["vout"][after] - s[f"cm_{name}"][after]) * state) / np.sum(state ** 2)
        if abs(ratio - 1) > 0.05:
            raise MeasureError(f"path {name.upper()}: VOUT reads {ratio:.3g} times c(n) D / 2, not 1 "
                               f"(the output commutator or the record's columns)")

        # start: a line through ln |D|
        level = np.abs(s[f"d_{name}"][after] - np.mean(s[f"d_{name}"][before]))
        slope = np.polyfit(np.arange(len(level)), np.log(level), 1)[0]
        starts.append(min(max(1 - math.exp(slope), -0.4), 0.8))

    # Terms of D besides 2y (the pair's common mode is not one: D cancels it):
    #   offset       Vos_P - Vos_N, fixed; set by the clocks before the pulse, where y is zero
    #   alternating  an input-like offset integrated with c(n)
    order = np.concatenate([n[rows["a"]], n[rows["b"]]])
    path = order % 2
    d = np.where(path == 0, s["d_a"][order], s["d_b"][order])
    fixed = [(path == p) * 1.0 for p in (0, 1)] + [(path == p) * c[order] for p in (0, 1)]

    # A path's loss grows with its state (the hold switches leak more at larger y), so each loss
    # may drift linearly over the record; the figures take it at mid-record.
    def fit(kappa):
        """Both paths' losses 1 - rho_p and their drifts at this coupling, with the offsets,
        alternations and gains solved linearly (result.weights)."""
        def basis(losses):
            y = two_path_states((1 - losses[0], 1 - losses[1]), kappa, pulse, clocks, losses[2:])
            return np.column_stack(fixed + [2 * y[g, path, order] for g in (0, 1)])

        def residual(losses):
            b = basis(losses)
            return b @ np.linalg.lstsq(b, d, rcond=None)[0] - d

        result = least_squares(residual, starts + [0.0, 0.0], bounds=((-0.5, -0.5, -0.5, -0.5), (0.9, 0.9, 0.5, 0.5)),
                               x_scale=1e-3, xtol=1e-15, ftol=1e-15, gtol=1e-15)
        result.weights = np.linalg.lstsq(basis(result.x), d, rcond=None)[0]
        return result

    # A turn of the resonance (fc off fs/4) moves the two paths' states as cos and -sin of one
    # angle, which each path alone reads as a slower or faster decay; only the bend it leaves in
    # both envelopes tells it from a radius difference. A loss that grows over the record bends
    # them too, and there a free kappa only trades one path's radius against the other's. So
    # kappa is fitted only where it takes at least three quarters of the residual that the paths'
    # own decays leave; otherwise there is no turn to read, and fc is fs/4.
    own = fit(0.0)
    result, kappa = own, 0.0
    own_rms = math.sqrt(2 * own.cost / len(d))
    if own_rms > 1e-6 * abs(pulse):   # else the paths' own decays leave nothing to explain
        grid = np.linspace(-KAPPA_LIMIT, KAPPA_LIMIT, 33)
        costs = [fit(k).cost for k in grid]
        i = int(np.argmin(costs))
        refined = minimize_scalar(lambda k: fit(k).cost, bounds=(grid[max(i - 1, 0)], grid[min(i + 1, len(grid) - 1)]),
                                  method="bounded", options={"xatol": 1e-8})
        best = refined.x if refined.success and refined.fun <= costs[i] else grid[i]
        turned = fit(best)
        if turned.cost < own.cost / 4:
            if i in (0, len(grid) - 1):
                raise MeasureError("the states turn faster than 250 Hz off fs/4 allows: no fc to read")
            result, kappa = turned, best
    if not result.success:
        raise MeasureError(f"the two-path fit did not converge: {result.message}")
    rms = math.sqrt(2 * result.cost / len(d))
    if not rms < 0.01 * abs(pulse):
        raise MeasureError(f"the states do not follow the two-path recursion ({1e3 * rms:.3g} mV rms left)")

    # A radius of 1 or more is a measured figure (a pole on or outside the unit circle), printed
    # as it is; the peak gain g / (1 - r^2) has no value there and is not printed.
    out = {}
    for p, name in enumerate("ab"):
        rho, gain = 1 - result.x[p], result.weights[4 + p]
        if not (0 < rho and 0 < gain < math.inf):
            raise MeasureError(f"path {name.upper()}: rho = {rho:.6g} a step and g = {gain:.4g}: no decay read")
        out[name] = (math.sqrt(rho), float(gain), float(result.x[2 + p]))
    # the worse path: the one whose state grows, where one does, else the faster decay
    radii = (out["a"][0], out["b"][0])
    figures = {"radius_a": radii[0], "radius_b": radii[1],
               "pole_radius": max(radii) if max(radii) >= 1 else min(radii),
               "gain_a": out["a"][1], "gain_b": out["b"][1],
               "loss_drift_a": out["a"][2], "loss_drift_b": out["b"][2]}
    peaks = {}
    for name in "ab":
        rho = figures[f"radius_{name}"] ** 2
        if rho < 1:
            peaks[f"peak_gain_db_{name}"] = 20 * math.log10(figures[f"gain_{name}"] / (1 - rho))
        else:
            print(f"measure.py: path {name.upper()}: r = {math.sqrt(rho):.6f}, no peak gain", file=sys.stderr)
    figures.update(peaks)
    if len(peaks) == 2:
        figures["peak_gain_db"] = min(peaks.values())

    # centre: psi, the state's turn over one step of each path (A then B), adds to the half turn
    # that c(n) makes in two clocks; kappa > 0 turns it back, below fs/4
    rho_a, rho_b = 1 - result.x[:2]
    step = np.array([[rho_a - kappa ** 2, -kappa * rho_b], [kappa, rho_b]])
    psi = float(np.max(np.abs(np.angle(np.linalg.eigvals(step)))))
    figures["fc_hz"] = fs / 4 - math.copysign(psi, kappa) * fs / (4 * math.pi)
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError("a figure is not finite")
    return figures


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
    ton.add_argument("--idle-first", type=int, help="or the run's own clocks before the tone: the first")
    ton.add_argument("--idle-count", type=int, help="and their count, whole periods of fs/4")
    ton.add_argument("--amp", type=float, required=True, help="tone amplitude, V")
    ton.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    ton.add_argument("--prefix", default="", help="prefix of the printed names")
    wak = sub.add_parser("wakeup")
    wak.add_argument("--period", type=float, required=True, help="clock period, s")
    wak.add_argument("--lead", type=float, required=True, help="sample this long before the next rising edge, s")
    wak.add_argument("--level", type=float, required=True, help="READY's logic threshold, V")
    wak.add_argument("--run", nargs=2, action="append", metavar=("RECORD", "RELEASE"), required=True,
                     help="a run's record and its PD release time, s; the worst of all runs is printed")
    sta = sub.add_parser("states")
    sta.add_argument("--record", required=True, help="time, VOUT, A.P, A.N, B.P, B.N (wrdata, wr_singlescale)")
    sta.add_argument("--period", type=float, required=True, help="clock period, s")
    sta.add_argument("--first-edge", type=float, required=True, help="time of rising edge n = 0, s")
    sta.add_argument("--lead", type=float, required=True, help="sample this long before the next rising edge, s")
    sta.add_argument("--pulse", type=float, required=True, help="input pulse amplitude, V")
    sta.add_argument("--clocks", type=int, required=True, help="clocks after edge 0 that the record holds")
    args = parser.parse_args(argv)
    try:
        fs = 1 / args.period
        if args.what == "states":
            s = state_samples(read_table(args.record, 6), args.period, args.first_edge, args.lead, args.clocks)
            print_figures(states_figures(s, args.pulse, fs))
            return 0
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
            run = read_record(args.run)
            x = clock_samples(run, *window)
            if (args.idle_first is None) != (args.idle_count is None) or (args.idle and args.idle_count):
                raise MeasureError("give --idle, or --idle-first with --idle-count")
            if args.idle_count:
                # the line's complex amplitude before the tone, taken off the tone's window
                idle = clock_samples(run, args.period, args.first_edge, args.lead, args.idle_first, args.idle_count)
                line = tone_line(idle, fs / 4, fs) * np.exp(-0.5j * math.pi * args.idle_first)
                n = np.arange(args.first, args.first + args.count)
                figures = tone_figures(x - np.real(line * np.exp(0.5j * math.pi * n)), args.amp, args.freq, fs)
                figures["fs4_line_mv"] = 1e3 * abs(line)
            elif args.idle:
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
