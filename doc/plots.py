#!/usr/bin/env python3

import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/", 2)[0] + "/model")
import measure  # noqa: E402

PERIOD, FIRST_EDGE, LEAD = 5e-6, 37.505e-6, 0.2e-6


def difference(run, idle, first, count):
    a = measure.clock_samples(measure.read_record(run), PERIOD, FIRST_EDGE, LEAD, first, count)
    b = measure.clock_samples(measure.read_record(idle), PERIOD, FIRST_EDGE, LEAD, first, count)
    return np.arange(first, first + count), a - b


def impulse(pulsed, unpulsed, out):
    first = 5
    records = [measure.read_record(p) for p in (pulsed, unpulsed)]
    count = int((min(r[-1, 0] for r in records) - FIRST_EDGE) / PERIOD) - first - 1
    n, d = difference(pulsed, unpulsed, first, count)
    theta, r, amplitude = measure._fit_joint(d)
    k = np.arange(count)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(n, 1e3 * d, "o", ms=3, label="VOUT, pulsed less unpulsed")
    ax.plot(n, 1e3 * amplitude * r ** k, "k--", lw=1, label=f"fitted envelope, r = {r:.5f}")
    ax.plot(n, -1e3 * amplitude * r ** k, "k--", lw=1)
    ax.set_xlabel("clock after READY")
    ax.set_ylabel("mV")
    ax.set_title(f"impulse response, fc = {theta / (2 * math.pi) / PERIOD:.1f} Hz", fontsize=10)
    ax.legend(fontsize=8, loc="center right")
    fig.tight_layout()
    fig.savefig(out)


def tone(run, idle, out):
    n, d = difference(run, idle, 0, 200)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(n, 1e3 * d, "o", ms=2)
    ax.set_xlabel("clock after READY")
    ax.set_ylabel("VOUT less the idle run, mV")
    ax.set_title("1 mV tone at 50 kHz", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    kind, *args = sys.argv[1:]
    {"impulse": impulse, "tone": tone}[kind](*args)
