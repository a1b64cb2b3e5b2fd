#!/usr/bin/env python3
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K


@dataclasses.dataclass
class Path:
    mu: float | tuple = 0.0    # loss per active clock; a tuple gives it at each of levels
    g: float | tuple = 1.0     # path gain; a tuple gives it at each of levels
    levels: tuple = ()         # y levels (V, ascending) of the path bench's runs
    eps: float = 0.0           # settling error of the gain
    delta: float = 0.0         # sampling skew, s (positive: samples late)
    noise: float = 0.0         # rms of e_p, V, a sample

    def loss(self, y):
        return float(np.interp(y, self.levels, self.mu)) if self.levels else self.mu

    def gain(self, step):
        return float(np.interp(step, self.levels, self.g)) if self.levels else self.g


def sign(n):
    """c(n): + in clocks 0 and 1 of every four, - in 2 and 3."""
    return 1.0 if n % 4 in (0, 1) else -1.0


# Clock n starts at a rising CLK edge; path A is active in even clocks, B in odd ones. Path p
# integrates what it sampled at that edge:
#     y_p(k) = (1 - mu_p) y_p(k-1) + g_p (1 - eps_p) c(n) u(t_n + delta_p) + kappa c(n) w(n-1) + e_p(k)
#     w(n)   = c(n) y_p(k)
# mu_p is read at y_p(k-1) and g_p at the step c(n) u, from the path bench's levels.
def run(u, clocks, fs=200e3, a=Path(), b=Path(), kappa=0.0, seed=1):
    """w(n) for n = 0 .. clocks-1, with u(t) the input less VREF, a function of time in s."""
    rng = np.random.default_rng(seed)
    paths, y = (a, b), [0.0, 0.0]
    w = np.zeros(clocks)
    for n in range(clocks):
        p = paths[n % 2]
        c = sign(n)
        step = c * u(n / fs + p.delta)
        e = rng.normal(0.0, p.noise) if p.noise else 0.0
        coupling = kappa * c * (w[n - 1] if n else 0.0)
        y[n % 2] = (1 - p.loss(y[n % 2])) * y[n % 2] + p.gain(step) * (1 - p.eps) * step + coupling + e
        w[n] = c * y[n % 2]
    return w


def pulse_input(amplitude, first, width=2, fs=200e3):
    """A pulse on VIN over the rising edges first .. first+width-1 (clock n begins at n / fs)."""
    t1, t2 = (first - 0.5) / fs, (first + width - 0.5) / fs
    return lambda t: amplitude if t1 <= t < t2 else 0.0


def tone_input(amplitude, freq):
    return lambda t: amplitude * math.sin(2 * math.pi * freq * t)


# ---- parameters from the path bench ----

# A run of the path bench steps VIN by u at A's sampling edge (sign -, so y_P = -u) and then holds
# it. D(k) is OUT_P - OUT_N at the end of A's k-th active clock after the step, less the same
# sample of the run with u = 0, which carries the injection and the drift of the hold.
#     g  = D(0) / (-2 u)
#     mu = 1 - exp(s),  s = sum k ln(D(k)/D(0)) / sum k^2   (a straight line through ln D)
def retention(d, u):
    """g, mu and the level y_P = D(0)/2 of one run, from its baseline-subtracted D(0 .. N)."""
    d = np.asarray(d, float)
    if len(d) < 3 or not u:
        raise ValueError("retention needs a step and at least two clocks of hold")
    ratio = d / d[0]
    if np.any(ratio <= 0):
        raise ValueError("D changes sign during the hold: no retention to read")
    k = np.arange(len(d))
    slope = float(np.sum(k * np.log(ratio)) / np.sum(k * k))
    return d[0] / (-2 * u), 1 - math.exp(slope), d[0] / 2


# ---- noise ----

# Estimate only: ngspice has no periodic noise analysis and its devices are silent in transient.
# Three sampling events leave noise on a path's state, each taken from the .noise of its own
# configuration (benches/ota_noise.sp):
#   VIN onto each half's Cs                  kT/Cs a half
#   RST opens at the end of the idle clock   each half's Cs holds the noise across it, S_reset(f)
#   SH opens at the end of phase 1           Ci holds the noise across it, S_state(f)
# One OTA's reset and phase-1 samples are Td = 1/(2 fs) apart. Noise slower than Td is common to
# both, and offset storage subtracts it. Faster noise is independent in the two and adds in power.
# So each density is taken once, less its correlation across Td:
#     sigma^2    = integral S(f) (1 - cos(2 pi f Td)) df
#     sigma_in^2 = 2 kT/Cs + 2 sigma_reset^2 + sigma_state^2 / g^2   (a sample at VIN, reset as VIN)
#     noise^2    = sigma_in^2 (f2 - f1) / (fs / 2)                    (white over 0 .. fs/2)
# Each Cs holds its reset sample as it holds VIN, and the top plates share their charge in phase 1,
# so an integrator takes Cs/(2 Ci) of the difference of the two halves' samples, as of VIN - VREF.
# Each half's sample thus has weight 1 at VIN (g at the state), and the two halves add in power.
# The weight is near 0 for the OTA's 1/f noise. It also takes the shot noise of the gate currents
# that Ci integrates (the on hold switch's, 1/f^2 in S_state) over Td/4 in place of the active
# clock's T/2, which leaves sigma_state about 1 % low at ff_hot and less at the other corners.
def sampled(freq, density, fs=200e3):
    """sigma, V: one sample of a noise density (V/rtHz at freq), less what it shares with the
    other sample Td away. The weight turns over every 1/Td = 2 fs, faster than a .noise sweep's
    decade steps, so the density is interpolated (log-log) onto steps of fs/100 first."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if (freq.ndim != 1 or freq.shape != density.shape or len(freq) < 10 or not np.all(np.isfinite(freq))
            or freq[0] <= 0 or np.any(np.diff(freq) <= 0)):
        raise ValueError("a noise spectrum needs at least 10 rising, positive frequencies, each with its density")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("a noise density must be positive and finite")
    fine = np.union1d(freq, np.arange(freq[0], freq[-1], fs / 100))
    power = np.exp(np.interp(np.log(fine), np.log(freq), 2 * np.log(density)))
    weight = 1 - np.cos(2 * math.pi * fine / (2 * fs))
    return math.sqrt(np.trapezoid(power * weight, fine))


def ota_reset(freq, density, fs=200e3):
    """The reset term at VIN, V rms a sample: both halves' samples across Cs."""
    return math.sqrt(2) * sampled(freq, density, fs)


def ktc(cs, temp_c):
    """The kT/C of one input sample, V rms: 2 kT/Cs."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / cs)


def input_noise(sigma_ktc, sigma_reset, sigma_state, g, fs=200e3, band=(49e3, 51e3)):
    """Input-referred noise in the band, V rms."""
    sigma_in = math.sqrt(sigma_ktc ** 2 + sigma_reset ** 2 + (sigma_state / g) ** 2)
    return sigma_in * math.sqrt((band[1] - band[0]) / (fs / 2))


if __name__ == "__main__":
    import sys
    sys.path.insert(0, __file__.rsplit("/", 1)[0])
    import measure
    w = run(pulse_input(0.2, 5), 210, a=Path(mu=0.004), b=Path(mu=0.004))
    for name, value in measure.impulse_figures(w[5:205], 0.2, 200e3, first=5).items():
        print(f"model_{name} = {value:.10g}")
