#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# each path's 1 - r^2 within 3 % (0.25 dB of peak gain), fc within 1 Hz, READY within 10 ns,
# settle_mv within 0.5 mV
CRITERIA = {
    "record": [("loss_a", "rel", 0.03), ("loss_b", "rel", 0.03), ("fc_hz", "abs", 1.0)],
    "wakeup": [("t_ready_us", "abs", 0.01), ("settle_mv", "abs", 0.5)],
}
# the scheduled arm must take clearly fewer time points, or its switch did not take
SAME_OPTIONS = 0.9

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
POINTS = re.compile(r"^Accepted timepoints = (\d+)\s*$")


class StudyError(Exception):
    pass


def arm(folder):
    """Figures (name = number) of an arm's logs, and the time points of its ngspice runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no such run folder")
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    points, switched = 0, False
    for log in sorted(folder.rglob("run.log")):
        text = log.read_text(errors="replace")
        if "\nCircuit: " not in text:
            continue   # a command bench's own log, not ngspice's
        counts = [int(match.group(1)) for match in map(POINTS.match, text.splitlines()) if match]
        if not counts:
            raise StudyError(f"{log}: no 'Accepted timepoints' line (rusage accept)")
        points += counts[-1]
        switched |= "options from" in text
    if not points:
        raise StudyError(f"{folder}: no ngspice run log")
    if "radius_a" in figures and "radius_b" in figures:
        figures["loss_a"] = 1 - figures["radius_a"] ** 2
        figures["loss_b"] = 1 - figures["radius_b"] ** 2
    return figures, points, switched


def compare(kind, tight, loose):
    """Rows (name, tight, loose, difference, limit, met) and the verdict."""
    (ft, pt, st), (fl, pl, sl) = arm(tight), arm(loose)
    if st or not sl:
        raise StudyError(f"the tight arm {'switched' if st else 'did not'} and the scheduled arm "
                         f"{'switched' if sl else 'did not'} its options")
    if pl > SAME_OPTIONS * pt:
        raise StudyError(f"both arms ran with the same options: {pl} time points against {pt}")
    rows = []
    for name, how, limit in CRITERIA[kind]:
        if name not in ft or name not in fl:
            raise StudyError(f"no {name} in {tight if name not in ft else loose}")
        a, b = ft[name], fl[name]
        if not (math.isfinite(a) and math.isfinite(b)):
            raise StudyError(f"{name} is not finite")
        diff = abs(b - a) / abs(a) if how == "rel" else abs(b - a)
        rows.append((name, a, b, diff, limit, diff <= limit))
    rows.append(("time_points", pt, pl, pl / pt, SAME_OPTIONS, True))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="one bench under the configuration's options throughout (tight) and under the deck's schedule")
    parser.add_argument("kind", choices=sorted(CRITERIA))
    parser.add_argument("--tight", required=True, help="run folder under the configuration's options")
    parser.add_argument("--loose", required=True, help="run folder under the deck's schedule")
    parser.add_argument("--label", default="", help="printed before each row")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.kind, args.tight, args.loose)
    except StudyError as error:
        print(f"tolerance.py: {args.label} error: {error}", file=sys.stderr)
        return 2
    for name, a, b, diff, limit, met in rows:
        print(f"{args.label}{name}: tight {a:.10g}, scheduled {b:.10g}, difference {diff:.4g} "
              f"(limit {limit:g}) {'met' if met else 'MISSED'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
