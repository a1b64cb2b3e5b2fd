#!/usr/bin/env python3
"""Veepath's behavioural model: the two-path I2P resonator clock by clock (architecture, "Model").

Clock n starts at a rising CLK edge. Path A is active in even clocks, path B in odd ones; the sign
c(n) is + + - - over n mod 4. In its active clock, path p integrates what it sampled at the rising
edge that began the clock, and drives VOUT with its +y or -y half:

    y_p(k) = (1 - mu_p) y_p(k-1) + g_p (1 - eps_p) c(n) u(t_n + delta_p) + kappa c(n) w(n-1) + e_p(k)
    w(n)   = c(n) y_p(k)

mu_p is the loss per active clock (finite gain, settling, leakage), g_p the path gain and eps_p its
settling error, delta_p the path's sampling skew, kappa the path-to-path coupling (a z^-1 term, the
only thing that moves the centre frequency) and e_p the sampled noise. With no errors,
w(n) = u(n-1) - w(n-2): H(z) = z^-1 / (1 + z^-2).

This first version takes its parameters from the caller; taking them from block simulations at each
corner (the path bench), the noise estimate and the image run are not built yet (signoff/pending).
"""

import dataclasses
import math

import numpy as np


@dataclasses.dataclass
class Path:
    mu: float = 0.0       # loss per active clock
    g: float = 1.0        # path gain
    eps: float = 0.0      # settling error of the gain
    delta: float = 0.0    # sampling skew, s (positive: samples late)
    noise: float = 0.0    # rms of e_p, V, a sample


def sign(n):
    """c(n): + in clocks 0 and 1 of every four, - in 2 and 3."""
    return 1.0 if n % 4 in (0, 1) else -1.0


def run(u, clocks, fs=200e3, a=Path(), b=Path(), kappa=0.0, seed=1):
    """w(n) for n = 0 .. clocks-1, with u(t) the input less VREF, a function of time in s."""
    rng = np.random.default_rng(seed)
    paths, y = (a, b), [0.0, 0.0]
    w = np.zeros(clocks)
    for n in range(clocks):
        p = paths[n % 2]
        c = sign(n)
        sample = u(n / fs + p.delta)
        e = rng.normal(0.0, p.noise) if p.noise else 0.0
        y[n % 2] = (1 - p.mu) * y[n % 2] + p.g * (1 - p.eps) * c * sample + kappa * c * (w[n - 1] if n else 0.0) + e
        w[n] = c * y[n % 2]
    return w


def pulse_input(amplitude, first, width=2, fs=200e3):
    """A pulse on VIN over the rising edges first .. first+width-1 (clock n begins at n / fs)."""
    t1, t2 = (first - 0.5) / fs, (first + width - 0.5) / fs
    return lambda t: amplitude if t1 <= t < t2 else 0.0


def tone_input(amplitude, freq):
    return lambda t: amplitude * math.sin(2 * math.pi * freq * t)


if __name__ == "__main__":
    import sys
    sys.path.insert(0, __file__.rsplit("/", 1)[0])
    import measure
    w = run(pulse_input(0.2, 5), 210, a=Path(mu=0.004), b=Path(mu=0.004))
    for name, value in measure.impulse_figures(w[5:205], 0.2, 200e3, first=5).items():
        print(f"model_{name} = {value:.10g}")
