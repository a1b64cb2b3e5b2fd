#!/usr/bin/env python3
"""The image at fs/2 - fin that the model predicts from one seed's path gains and sampling edges."""

import argparse
import math
import sys

import numpy as np

import measure
import veepath_model as vm

FS = 200e3
FIN = 45e3            # the image lies at FS/2 - FIN = 55 kHz
AMP = 1e-3            # V; the model is linear in u here, so the amplitude drops out
CLOCKS = 2000
WINDOW = 1600         # the last clocks, read: whole periods of 45 and 55 kHz (multiples of 40)
NAMES = ("g_a", "g_b", "delta_a_ns", "delta_b_ns")


def read_paths(path):
    """The figures of benches/image_paths.sp (measure.read_figures); a gain_diff line must agree
    with g_a - g_b."""
    figures = measure.read_figures(path, NAMES)
    if "gain_diff" in figures and abs(figures["gain_diff"] - (figures["g_a"] - figures["g_b"])) > 1e-8:
        raise measure.MeasureError(f"{path}: gain_diff is not g_a - g_b")
    for name in ("delta_a_ns", "delta_b_ns"):
        if abs(figures[name]) * 1e-9 >= 0.5 / FS:
            raise measure.MeasureError(f"{path}: {name} = {figures[name]:g} is more than half a clock")
    return figures


# The paths take the seed's g and delta; mu, eps, noise and kappa stay at the model's defaults
# (0), so the image is that of the gain and timing mismatch alone. With mu = 0 the start transient
# does not decay, but it lies on the bins of fs/4 and its multiples, apart from 45 and 55 kHz.
def image_dbc(g_a, g_b, delta_a, delta_b, clocks=CLOCKS, window=WINDOW):
    """The 55 kHz line against the 45 kHz line of the model's output, dB (delta in s)."""
    a = vm.Path(g=g_a, delta=delta_a)
    b = vm.Path(g=g_b, delta=delta_b)
    w = vm.run(vm.tone_input(AMP, FIN), clocks, fs=FS, a=a, b=b)
    x = np.asarray(w[-window:], float)
    if len(x) != window or not np.all(np.isfinite(x)):
        raise measure.MeasureError("the model's output is short or not finite")
    main = abs(measure.tone_line(x, FIN, FS))
    image = abs(measure.tone_line(x, FS / 2 - FIN, FS))
    if not main > 0:
        raise measure.MeasureError("no 45 kHz line at the model's output")
    # an exact zero (equal paths) is printed as a very low figure, not as -inf
    return 20 * math.log10(max(image, 1e-15 * main) / main)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", help="paths.txt written by benches/image_paths.sp")
    args = parser.parse_args(argv)
    try:
        figures = read_paths(args.paths)
        g_a, g_b = figures["g_a"], figures["g_b"]
        delta_a, delta_b = figures["delta_a_ns"] * 1e-9, figures["delta_b_ns"] * 1e-9
        out = dict(figures, gain_diff=g_a - g_b)
        out["image_dbc"] = image_dbc(g_a, g_b, delta_a, delta_b)
    except measure.MeasureError as error:
        print(f"image.py: error: {error}", file=sys.stderr)
        return 2
    measure.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
