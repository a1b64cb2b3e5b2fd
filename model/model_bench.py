#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path as FilePath

import numpy as np

import measure
import veepath_model as vm

PULSE = 0.2            # V, over rising edges 5 and 6, as on the transistors
CLOCKS = 220


def staircase(w, first_edge, period):
    """w(n) held over clock n, as VOUT holds it in phase 2, in the form of a record."""
    starts = first_edge + np.arange(len(w)) * period
    times = np.column_stack([starts + 1e-9, starts + period - 1e-9]).ravel()
    return np.column_stack([times, np.repeat(w, 2)])


def read_impulse(pulsed, unpulsed, window):
    period, first_edge, lead, first, count = window
    d = measure.clock_samples(pulsed, *window) - measure.clock_samples(unpulsed, *window)
    return measure.impulse_figures(d, PULSE, 1 / period, first)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--retention", nargs=2, action="append", metavar=("RUN", "U"), required=True,
                        help="a path bench run's folder and its step u, V; one run has u = 0")
    parser.add_argument("--steps", type=int, required=True, help="active clocks of hold in each run")
    parser.add_argument("--noise", required=True, help="the OTA noise run's folder: figures, phase 1's vout.txt, reset.txt")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first-edge", type=float, required=True, help="path bench: time of rising edge n = 0, s")
    parser.add_argument("--lead", type=float, required=True, help="sample this long before the next rising edge, s")
    parser.add_argument("--first", type=int, required=True, help="impulse: first clock of the fit")
    parser.add_argument("--count", type=int, required=True, help="impulse: clocks in the transistors' fit")
    parser.add_argument("--transistors", help="the figures that measure.py read off the transistors' impulse")
    args = parser.parse_args(argv)
    out, fs = {}, 1 / args.period
    try:
        if args.transistors:
            transistors = measure.read_figures(args.transistors, ["fc_hz", "pole_radius", "peak_gain_db"])

        # PATH GAIN AND LOSS
        runs = {float(u): FilePath(folder) for folder, u in args.retention}
        if 0.0 not in runs or min(runs) >= 0 or max(runs) <= 0:
            raise measure.MeasureError("the retention runs need u = 0 and a step of each sign")
        k = np.arange(-1, args.steps + 1)
        times = args.first_edge + (3 + 2 * k) * args.period - args.lead
        d = {u: measure.samples(measure.read_record(folder / "vout.txt"), times) for u, folder in runs.items()}
        table = []
        for u in sorted(runs, reverse=True):
            if u:
                step = d[u] - d[0.0]
                if abs(step[0]) > 1e-3 * abs(u):
                    raise measure.MeasureError(f"the run with u = {u} differs from the baseline before its step")
                g, mu, level = vm.retention(step[1:], u)
                table.append((level, mu, g))
                name = f"{'pos' if level > 0 else 'neg'}_{round(abs(u) * 1e3)}mv"
                out[f"g_{name}"], out[f"mu_{name}"] = g, mu
        levels, mus, gains = (tuple(column) for column in zip(*sorted(table)))

        # SAMPLING EDGES
        edges = measure.read_figures(runs[0.0] / "figures.txt", ["delay_a_ns", "delay_b_ns"])
        out["delta_a_ns"], out["delta_b_ns"] = edges["delay_a_ns"], edges["delay_b_ns"]

        # NOISE
        folder = FilePath(args.noise)
        noise = measure.read_figures(folder / "figures.txt", ["cs_pf", "temp_c"])
        state = measure.read_record(folder / "vout.txt")
        reset = measure.read_record(folder / "reset.txt")
        path_gain = float(np.mean(gains))
        sigma_ktc = vm.ktc(noise["cs_pf"] * 1e-12, noise["temp_c"])
        sigma_state = vm.sampled(state[:, 0], state[:, 1], fs)
        sigma_reset = vm.ota_reset(reset[:, 0], reset[:, 1], fs)
        out["ota_p1_uvrms"] = vm.input_noise(0.0, 0.0, sigma_state, path_gain, fs) * 1e6
        out["ota_reset_uvrms"] = vm.input_noise(0.0, sigma_reset, 0.0, path_gain, fs) * 1e6
        out["ktc_uvrms"] = vm.input_noise(sigma_ktc, 0.0, 0.0, path_gain, fs) * 1e6
        out["noise_uvrms"] = vm.input_noise(sigma_ktc, sigma_reset, sigma_state, path_gain, fs) * 1e6
        out["cs_pf"] = noise["cs_pf"]
        out["ota_p1_sample_uvrms"] = sigma_state * 1e6
        out["ota_reset_sample_uvrms"] = vm.sampled(reset[:, 0], reset[:, 1], fs) * 1e6
        e = math.sqrt((path_gain * sigma_ktc) ** 2 + (path_gain * sigma_reset) ** 2 + sigma_state ** 2)

        # THE MODEL'S IMPULSE
        # Path B is the same schematic as path A, which the path bench simulates, and takes A's
        # tables; its own skew comes from its RST line in the same runs. No short bench gives the
        # path-to-path coupling yet, so kappa is 0. The step's gain already holds the settling
        # error, so eps is 0.
        a = vm.Path(mu=mus, g=gains, levels=levels, delta=out["delta_a_ns"] * 1e-9, noise=e)
        b = vm.Path(mu=mus, g=gains, levels=levels, delta=out["delta_b_ns"] * 1e-9, noise=e)
        records = [staircase(vm.run(vm.pulse_input(pulse, 5, fs=fs), CLOCKS, fs, a, b, kappa=0.0, seed=1), 0.0, args.period)
                   for pulse in (PULSE, 0.0)]
        own = read_impulse(*records, (args.period, 0.0, args.lead, args.first, CLOCKS - 20))
        for name in ("fc_hz", "pole_radius", "peak_gain_db"):
            out[f"model_{name}"] = own[name]

        # AGAINST THE TRANSISTORS
        if args.transistors:
            for name in ("fc_hz", "pole_radius", "peak_gain_db"):
                out[f"transistor_{name}"] = transistors[name]
            same = read_impulse(*records, (args.period, 0.0, args.lead, args.first, args.count))
            out["model_window_peak_gain_db"] = same["peak_gain_db"]
            out["peak_err_db"] = abs(same["peak_gain_db"] - transistors["peak_gain_db"])
    except (measure.MeasureError, ValueError) as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        return 2
    measure.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
