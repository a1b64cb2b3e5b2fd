"""Cases for model/measure.py: records with a known answer, the record of review finding R4, the
two-path case (one path weaker, in both orders), slips that must be caught, and bad input."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

FS = 200e3
T = 1 / FS
EDGE0 = 1e-6          # rising edge n = 0
LEAD = 0.2e-6         # samples 0.2 us before the next rising edge
CASES = ROOT / "tests" / "cases"


def resonator(n, radius, fc, pulse, gains=(1.0, 1.0), radii=None, start=5, width=2):
    """An I2P resonator's output w(n), as the architecture's model writes it, for a pulse of
    `width` clocks on the input from clock `start`.

    Path p = n mod 2 is active in clock n with sign c(n) (+ + - - over n mod 4):
        y_p <- rho_p y_p + g_p c(n) u(n-1) + kappa c(n) w(n-1),   w(n) = c(n) y_p,
    so w(n) = kappa w(n-1) - rho w(n-2) + g u(n-1): poles at radius sqrt(rho), and the small
    z^-1 coupling kappa = 2 r cos(theta) moves the centre to fc.
    """
    radii = radii or (radius, radius)
    theta = 2 * math.pi * fc / FS
    kappa = 2 * radius * math.cos(theta)
    u = np.zeros(n)
    u[start:start + width] = pulse
    y, w = [0.0, 0.0], np.zeros(n)
    for i in range(n):
        p, c = i % 2, (1 if i % 4 in (0, 1) else -1)
        y[p] = radii[p] ** 2 * y[p] + gains[p] * c * (u[i - 1] if i else 0) + kappa * c * (w[i - 1] if i else 0)
        w[i] = c * y[p]
    return w


def write_record(path, w, extra=None):
    """A staircase record: w(n) held over clock n, as VOUT holds in phase 2."""
    n = len(w)
    times, values = [], []
    for i in range(n):
        t0 = EDGE0 + i * T
        values_i = w[i] + (extra[i] if extra is not None else 0.0)
        times += [t0 + 1e-9, t0 + T - 1e-9]
        values += [values_i, values_i]
    np.savetxt(path, np.column_stack([times, values]))
    return path


def run_impulse(tmp_path, pulsed, unpulsed, pulse, first=6, count=200):
    a = write_record(tmp_path / "pulsed.txt", pulsed)
    b = write_record(tmp_path / "unpulsed.txt", unpulsed)
    d = (measure.clock_samples(measure.read_record(a), T, EDGE0, LEAD, first, count)
         - measure.clock_samples(measure.read_record(b), T, EDGE0, LEAD, first, count))
    return measure.impulse_figures(d, pulse, FS)


def test_known_decay(tmp_path):
    """A clean resonator of radius 0.995 at exactly fs/4 with unit path gain."""
    w = resonator(230, 0.995, 50e3, 0.2)
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["pole_radius"] == pytest.approx(0.995, abs=1e-5)
    assert got["fc_hz"] == pytest.approx(50e3, abs=1)
    assert got["peak_gain_db"] == pytest.approx(20 * math.log10(1 / (1 - 0.995 ** 2)), abs=0.02)


def test_record_of_r4(tmp_path):
    """R4: r = 0.998, fc = 50 150 Hz, a 2 mV fs/4 line and 20 mV of drift in both runs."""
    n = 230
    w = resonator(n, 0.998, 50150, 0.2)
    line = 2e-3 * np.cos(math.pi / 2 * np.arange(n) + 0.3)
    drift = 20e-3 * np.arange(n) / n
    got = run_impulse(tmp_path, w + line + drift, line + drift, 0.2)
    assert got["pole_radius"] == pytest.approx(0.998, abs=1e-4)
    assert got["fc_hz"] == pytest.approx(50150, abs=10)
    expect = 20 * math.log10(1 / (1 - 0.998 ** 2))
    assert got["peak_gain_db"] == pytest.approx(expect, abs=0.1)


@pytest.mark.parametrize("order", [(0.985, 0.998), (0.998, 0.985)])
def test_weak_path_in_both_orders(tmp_path, order):
    """Design-review case: path B (or A) loses 3 % a step. The worse path sets the radius."""
    w = resonator(230, 0.998, 50e3, 0.2, radii=order)
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["pole_radius"] == pytest.approx(0.985, abs=2e-4)
    assert got["peak_gain_db"] == pytest.approx(20 * math.log10(1 / (1 - 0.985 ** 2)), abs=0.1)


@pytest.mark.parametrize("order", [(1.0005, 0.9999), (0.9999, 1.0005)])
def test_growing_path_in_both_orders(tmp_path, order):
    """A path whose pole lies outside the unit circle is the worse one, whichever path it is: the
    lower radius of the other path must not hide it."""
    w = resonator(230, 0.9999, 50e3, 0.2, radii=order)
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["pole_radius"] == pytest.approx(1.0005, abs=1e-5)


@pytest.mark.parametrize("drifts", [(-0.2e-3, -2.7e-3), (-2.7e-3, -0.2e-3)])
def test_common_mode_drift_is_not_a_pole(tmp_path, drifts):
    """Review V3: the pulse moves each pair's common mode, which VOUT carries with no commutation
    sign; it settles at 5 % a step. A radius of 0.9999 must not read as a growing path over the
    records' 59 clocks (the fit without a common-mode term read 1.0017 here)."""
    w = resonator(230, 0.9999, 50e3, 0.2)
    for parity, drift in enumerate(drifts):
        m = np.arange(len(w[parity::2]))
        w[parity::2] += drift * (1 - 0.95 ** np.maximum(m - 3, 0)) * (m >= 3)
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2, count=59)
    assert got["radius_a"] == pytest.approx(0.9999, abs=2e-5)
    assert got["radius_b"] == pytest.approx(0.9999, abs=2e-5)
    assert got["pole_radius"] < 1


@pytest.mark.parametrize("gains", [(1.0, 0.9), (0.9, 1.0)])
def test_weak_gain_in_both_orders(tmp_path, gains):
    w = resonator(230, 0.995, 50e3, 0.2, gains=gains)
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["peak_gain_db"] == pytest.approx(20 * math.log10(0.9 / (1 - 0.995 ** 2)), abs=0.05)


def test_dead_path_fails_the_radius(tmp_path):
    """A path that gives nothing is not hidden by the other one."""
    w = resonator(230, 0.998, 50e3, 0.2, gains=(1.0, 0.0))
    w[1::2] += 1e-7 * np.cos(np.arange(len(w[1::2])))   # a little noise where path B is dead
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["peak_gain_db"] < 0


def test_factor_of_two_in_gain_is_caught(tmp_path):
    """A path gain of 1/2 (review finding R1: Cs = Ci) reads 6 dB low, not within 0.1 dB."""
    w = resonator(230, 0.995, 50e3, 0.2, gains=(0.5, 0.5))
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    full = 20 * math.log10(1 / (1 - 0.995 ** 2))
    assert got["peak_gain_db"] == pytest.approx(full - 6.02, abs=0.05)


def test_swapped_path_sign_moves_the_centre(tmp_path):
    """One path's samples negated (a swapped sign line) reads at fs/2 - fc, not at fc."""
    w = resonator(230, 0.998, 50150, 0.2)
    w[1::2] *= -1
    got = run_impulse(tmp_path, w, np.zeros_like(w), 0.2)
    assert got["fc_hz"] == pytest.approx(49850, abs=10)


def test_known_tone():
    n = np.arange(80)
    x = 0.1 * np.cos(2 * math.pi * 45e3 * n / FS + 0.4) + 0.001 * np.cos(2 * math.pi * 55e3 * n / FS)
    got = measure.tone_figures(x, 1e-3, 45e3, FS)
    assert got["gain_db"] == pytest.approx(40.0, abs=1e-6)
    assert got["image_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert got["freq_hz"] == pytest.approx(45e3, abs=5)


def test_tone_window_must_hold_whole_periods():
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(np.ones(81), 1e-3, 45e3, FS)


def _cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "measure.py"), *map(str, args)],
                          capture_output=True, text=True)


IMPULSE = ["impulse", "--period", T, "--first-edge", EDGE0, "--lead", LEAD, "--first", 6, "--count", 200, "--pulse", 0.2]


def test_cli_prints_figures(tmp_path):
    w = resonator(230, 0.995, 50e3, 0.2)
    a, b = write_record(tmp_path / "a.txt", w), write_record(tmp_path / "b.txt", np.zeros_like(w))
    done = _cli(*IMPULSE, "--pulsed", a, "--unpulsed", b)
    assert done.returncode == 0, done.stderr
    names = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(names["pole_radius"]) == pytest.approx(0.995, abs=1e-5)


@pytest.mark.parametrize("bad", ["missing_record.txt", "garbled_record.txt", "short_record.txt"])
def test_cli_fails_on_bad_input(tmp_path, bad):
    w = resonator(230, 0.995, 50e3, 0.2)
    good = write_record(tmp_path / "good.txt", w)
    done = _cli(*IMPULSE, "--pulsed", good, "--unpulsed", CASES / bad)
    assert done.returncode == 2 and not done.stdout


TONE = ["tone", "--period", T, "--first-edge", EDGE0, "--lead", LEAD, "--first", 120, "--count", 80, "--amp", 1e-3]


def test_cli_tone_off_fs4_needs_no_idle(tmp_path):
    n = np.arange(200)
    line = 0.004 * np.cos(np.pi / 2 * n + 0.3)
    x = 0.3 + 0.05 * np.cos(2 * math.pi * 45e3 * n / FS) + 0.0005 * np.cos(2 * math.pi * 55e3 * n / FS) + line
    done = _cli(*TONE, "--freq", 45e3, "--run", write_record(tmp_path / "t.txt", x))
    assert done.returncode == 0, done.stderr
    names = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(names["gain_db"]) == pytest.approx(20 * math.log10(50), abs=1e-6)
    assert float(names["image_dbc"]) == pytest.approx(-40.0, abs=1e-6)


def test_cli_tone_at_fs4_subtracts_the_idle_line(tmp_path):
    n = np.arange(200)
    line = 0.004 * np.cos(np.pi / 2 * n + 0.3)
    tone = 0.05 * np.cos(np.pi / 2 * n + 1.0)
    run = write_record(tmp_path / "t.txt", 0.3 + tone + line)
    idle = write_record(tmp_path / "i.txt", 0.3 + line)
    done = _cli(*TONE, "--freq", 50e3, "--run", run, "--idle", idle)
    assert done.returncode == 0, done.stderr
    names = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(names["gain_db"]) == pytest.approx(20 * math.log10(50), abs=1e-6)
    assert float(names["fs4_line_mv"]) == pytest.approx(4.0, abs=1e-6)
    assert _cli(*TONE, "--freq", 50e3, "--run", run).returncode == 2


@pytest.mark.parametrize("idle_first", [0, 2])
def test_cli_tone_at_fs4_takes_the_line_before_the_tone(tmp_path, idle_first):
    n = np.arange(220)
    line = 0.004 * np.cos(np.pi / 2 * n + 0.3)
    tone = np.where(n >= 20, 0.05 * np.cos(np.pi / 2 * n + 1.0), 0.0)
    run = write_record(tmp_path / "t.txt", 0.3 + tone + line)
    idle = ["--idle-first", idle_first, "--idle-count", 16]
    done = _cli(*TONE, "--freq", 50e3, "--run", run, *idle)
    assert done.returncode == 0, done.stderr
    names = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(names["gain_db"]) == pytest.approx(20 * math.log10(50), abs=1e-6)
    assert float(names["fs4_line_mv"]) == pytest.approx(4.0, abs=1e-6)
    # a window of no whole period, or half of the pair of options
    assert _cli(*TONE, "--freq", 50e3, "--run", run, "--idle-first", 0, "--idle-count", 15).returncode == 2
    assert _cli(*TONE, "--freq", 50e3, "--run", run, "--idle-first", 0).returncode == 2


def test_cli_fails_when_samples_lie_outside(tmp_path):
    w = resonator(50, 0.995, 50e3, 0.2)
    a = write_record(tmp_path / "a.txt", w)
    done = _cli(*IMPULSE, "--pulsed", a, "--unpulsed", a)
    assert done.returncode == 2 and not done.stdout


def test_no_response_fails():
    with pytest.raises(measure.MeasureError):
        measure.impulse_figures(np.zeros(200), 0.2, FS)


def wake_table(path, release, residue=0.0, unsettled=0.0):
    """A wake-up record: clean READY at 37.5 us, again 27.5 us after `release`; VOUT samples equal
    to the clean ones plus `residue`; OTA outputs `unsettled` off their reset level at READY."""
    t = np.arange(0, 300e-6, 10e-9)
    first, again = 37.5e-6, release + 27.5e-6
    ready = np.where((t >= first) & (t < 150e-6) | (t >= again), 1.2, 0.0)
    clock = np.floor((t - first) / 5e-6)
    vout = 0.3 + 0.01 * np.cos(np.pi / 2 * clock)
    vout = np.where(t >= again, 0.3 + 0.01 * np.cos(np.pi / 2 * np.floor((t - again) / 5e-6)) + residue, vout)
    ota = np.full_like(t, 0.3)
    ota = np.where((t >= again - 1e-6) & (t < again), 0.3 + unsettled, ota)
    np.savetxt(path, np.column_stack([t, vout, ready, ota, ota, ota, ota]))
    return path


def test_wakeup_known(tmp_path):
    data = measure.read_table(wake_table(tmp_path / "w.txt", 200e-6, residue=3e-3, unsettled=2e-3), 7)
    got = measure.wakeup_figures(data, 200e-6, 5e-6, 0.2e-6, 0.6)
    assert got["t_ready_us"] == pytest.approx(27.5, abs=0.02)
    assert got["residue_mv"] == pytest.approx(3.0, abs=0.01)
    assert got["settle_mv"] == pytest.approx(2.0, abs=0.01)


def test_wakeup_worst_of_runs_in_both_orders(tmp_path):
    a = wake_table(tmp_path / "a.txt", 200e-6, residue=1e-3)
    b = wake_table(tmp_path / "b.txt", 201e-6, residue=4e-3)
    for order in ((a, "200e-6", b, "201e-6"), (b, "201e-6", a, "200e-6")):
        done = _cli("wakeup", "--period", 5e-6, "--lead", 0.2e-6, "--level", 0.6,
                    "--run", order[0], order[1], "--run", order[2], order[3])
        names = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        assert float(names["residue_mv"]) == pytest.approx(4.0, abs=0.01)


def test_wakeup_without_ready_fails(tmp_path):
    path = wake_table(tmp_path / "w.txt", 200e-6)
    data = np.loadtxt(path)
    data[:, 2] = 0.0
    np.savetxt(path, data)
    done = _cli("wakeup", "--period", 5e-6, "--lead", 0.2e-6, "--level", 0.6, "--run", path, "200e-6")
    assert done.returncode == 2 and not done.stdout


# ---- the behavioural model, read by the same measure.py (model/veepath_model.py) ----
import veepath_model as vm  # noqa: E402


def test_model_is_the_ideal_resonator():
    """No errors: w(n) = u(n-1) - w(n-2), u(m) being VIN during clock m, sampled at edge m+1."""
    u = np.zeros(40)
    u[5] = 1.0
    w = vm.run(lambda t: u[int(round(t * FS)) - 1], 40)
    expect = np.zeros(40)
    for n in range(40):
        expect[n] = (u[n - 1] if n else 0) - (expect[n - 2] if n > 1 else 0)
    assert np.allclose(w, expect)


def test_model_loss_reads_as_radius():
    w = vm.run(vm.pulse_input(0.2, 5), 210, a=vm.Path(mu=0.01), b=vm.Path(mu=0.01))
    got = measure.impulse_figures(w[5:205], 0.2, FS, first=5)
    assert got["pole_radius"] == pytest.approx(math.sqrt(0.99), abs=1e-5)
    assert got["fc_hz"] == pytest.approx(50e3, abs=1)


def test_model_gain_mismatch_makes_an_image():
    """A 2 % path gain difference puts the 45 kHz input's image at 55 kHz about Dg/2 = -40 dBc."""
    w = vm.run(vm.tone_input(1e-3, 45e3), 600, a=vm.Path(mu=0.01, g=1.01), b=vm.Path(mu=0.01, g=0.99))
    got = measure.tone_figures(w[400:600], 1e-3, 45e3, FS)
    assert got["image_dbc"] == pytest.approx(20 * math.log10(0.01), abs=1.0)


# ---- each path's differential state (measure.py states) ----

VREF = 0.3


def state_record(path, clocks, radii, gains=(1.0, 1.0), fc=50e3, offsets=(0.0, 0.0), alternating=(0.0, 0.0),
                 drifts=(0.0, 0.0)):
    """A six-column record (time, VOUT, A.P, A.N, B.P, B.N) of the two-path recursion with the pulse
    over edges 5 and 6, held over each clock. In its active clock path p reads
        OUT_P = VREF + (offset + alternating c(n)) / 2 + y + drift,  OUT_N = VREF - (...) / 2 - y + drift,
    so D = 2y + offset + alternating c(n); in its idle clock both sit at VREF + drift. VOUT reads
    OUT_P when c = + and OUT_N when c = -. The drift is a common-mode ramp over the record."""
    w = resonator(clocks, radii[0], fc, 0.2, gains=gains, radii=radii, start=4)
    rows = []
    for n in range(clocks):
        p, c = n % 2, (1 if n % 4 < 2 else -1)
        outputs = []
        for q in (0, 1):
            drift = drifts[q] * n / clocks
            if q == p:
                half = (offsets[q] + alternating[q] * c) / 2 + c * w[n]
                outputs += [VREF + half + drift, VREF - half + drift]
            else:
                outputs += [VREF + drift, VREF + drift]
        vout = outputs[2 * p] if c > 0 else outputs[2 * p + 1]
        t0 = EDGE0 + n * T
        rows += [[t0 + 1e-9, vout, *outputs], [t0 + T - 1e-9, vout, *outputs]]
    np.savetxt(path, rows)
    return path


def read_states(path, clocks, first_edge=EDGE0):
    s = measure.state_samples(measure.read_table(path, 6), T, first_edge, LEAD, clocks)
    return measure.states_figures(s, 0.2, FS)


def peak_db(radius, gain):
    return 20 * math.log10(gain / (1 - radius ** 2))


STATES = ["states", "--period", T, "--first-edge", EDGE0, "--lead", LEAD, "--pulse", 0.2]


def test_states_known_decay(tmp_path):
    """Each path alone, r_A = 0.9995 and r_B = 0.9990, g_A = 0.99 and g_B = 1.01, read by the command."""
    record = state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990), gains=(0.99, 1.01))
    done = _cli(*STATES, "--clocks", 207, "--record", record)
    assert done.returncode == 0, done.stderr
    got = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert list(got) == ["radius_a", "radius_b", "pole_radius", "gain_a", "gain_b", "loss_drift_a",
                         "loss_drift_b", "peak_gain_db_a", "peak_gain_db_b", "peak_gain_db", "fc_hz"]
    assert got["radius_a"] == pytest.approx(0.9995, abs=1e-6)
    assert got["radius_b"] == pytest.approx(0.9990, abs=1e-6)
    assert got["pole_radius"] == pytest.approx(0.9990, abs=1e-6)
    assert got["gain_a"] == pytest.approx(0.99, abs=1e-4)
    assert got["gain_b"] == pytest.approx(1.01, abs=1e-4)
    assert got["peak_gain_db_a"] == pytest.approx(peak_db(0.9995, 0.99), abs=0.01)
    assert got["peak_gain_db_b"] == pytest.approx(peak_db(0.9990, 1.01), abs=0.01)
    assert got["peak_gain_db"] == pytest.approx(peak_db(0.9990, 1.01), abs=0.01)
    assert got["fc_hz"] == pytest.approx(50e3, abs=0.5)


@pytest.mark.parametrize("radii", [(0.985, 0.998), (0.998, 0.985)])
def test_states_unequal_radii_in_both_orders(tmp_path, radii):
    """The design-review case over the mismatch bench's 64 clocks: the worse path sets the radius and
    the peak gain, and the radius difference does not move fc."""
    got = read_states(state_record(tmp_path / "r.txt", 64, radii), 64)
    assert got["radius_a"] == pytest.approx(radii[0], abs=1e-6)
    assert got["radius_b"] == pytest.approx(radii[1], abs=1e-6)
    assert got["pole_radius"] == pytest.approx(0.985, abs=1e-6)
    assert got["peak_gain_db"] == pytest.approx(peak_db(0.985, 1.0), abs=0.01)
    assert got["fc_hz"] == pytest.approx(50e3, abs=0.5)


@pytest.mark.parametrize("radii", [(1.0003, 0.9995), (0.9995, 1.0003)])
def test_states_growing_path_is_read_in_both_orders(tmp_path, radii):
    """A state that grows is a measured radius over 1, and the worse path; it has no peak gain."""
    got = read_states(state_record(tmp_path / "r.txt", 207, radii), 207)
    assert got["radius_a"] == pytest.approx(radii[0], abs=1e-6)
    assert got["radius_b"] == pytest.approx(radii[1], abs=1e-6)
    assert got["pole_radius"] == pytest.approx(1.0003, abs=1e-6)
    grows, decays = ("a", "b") if radii[0] > 1 else ("b", "a")
    assert f"peak_gain_db_{grows}" not in got and "peak_gain_db" not in got
    assert got[f"peak_gain_db_{decays}"] == pytest.approx(peak_db(0.9995, 1.0), abs=0.01)


def test_states_common_mode_drift_moves_nothing(tmp_path):
    """20 mV of common-mode drift on both OTAs of path A (VOUT carries it too)."""
    clean = read_states(state_record(tmp_path / "c.txt", 207, (0.9995, 0.9990)), 207)
    drift = read_states(state_record(tmp_path / "d.txt", 207, (0.9995, 0.9990), drifts=(0.02, 0.0)), 207)
    for name, value in clean.items():
        assert drift[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("fc", [50100, 49900])
def test_states_read_a_turn(tmp_path, fc):
    """Coupled paths (a z^-1 term) centred 100 Hz off fs/4, either way: the turn is read as fc, not
    as a radius difference."""
    got = read_states(state_record(tmp_path / "r.txt", 207, (0.9995, 0.9995), fc=fc), 207)
    assert got["fc_hz"] == pytest.approx(fc, abs=2)
    assert got["radius_a"] == pytest.approx(0.9995, abs=1e-5)
    assert got["radius_b"] == pytest.approx(0.9995, abs=1e-5)


def test_states_offset_and_alternating_term(tmp_path):
    """A 2 mV offset difference on path A (-1 mV on B) and the +-0.2 mV term that alternates with c."""
    got = read_states(state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990), gains=(0.99, 1.01),
                                   offsets=(2e-3, -1e-3), alternating=(0.2e-3, -0.2e-3)), 207)
    assert got["radius_a"] == pytest.approx(0.9995, abs=2e-6)
    assert got["radius_b"] == pytest.approx(0.9990, abs=2e-6)
    assert got["gain_a"] == pytest.approx(0.99, abs=1e-4)
    assert got["fc_hz"] == pytest.approx(50e3, abs=0.5)


def _garble(path, how):
    lines = path.read_text().splitlines()
    words = lines[100].split()
    lines[100] = " ".join(words[:3] + ["0.3V"] + words[4:]) if how == "word" else " ".join(words[:5])
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["word", "columns"])
def test_states_garbled_record_fails(tmp_path, how):
    record = _garble(state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990)), how)
    done = _cli(*STATES, "--clocks", 207, "--record", record)
    assert done.returncode == 2 and not done.stdout
    assert "r.txt:101" in done.stderr


def test_states_short_record_fails(tmp_path):
    """A record of 150 clocks asked for 207."""
    done = _cli(*STATES, "--clocks", 207, "--record", state_record(tmp_path / "r.txt", 150, (0.9995, 0.9990)))
    assert done.returncode == 2 and not done.stdout
    assert "fewer than 207 clocks" in done.stderr


def test_states_sign_change_fails(tmp_path):
    """Centred 400 Hz off fs/4, path A's state turns through zero within the record."""
    done = _cli(*STATES, "--clocks", 207, "--record", state_record(tmp_path / "r.txt", 207, (0.9995, 0.9995), fc=50400))
    assert done.returncode == 2 and not done.stdout
    assert "changes sign" in done.stderr


def test_states_swapped_halves_fail(tmp_path):
    """Path A's OUT_P and OUT_N columns swapped: D has the wrong sign from the pulse on."""
    record = state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990))
    data = np.loadtxt(record)
    data[:, [2, 3]] = data[:, [3, 2]]
    np.savetxt(record, data)
    with pytest.raises(measure.MeasureError, match="path A: D changes sign or has the wrong sign"):
        read_states(record, 207)


def test_states_late_edge_fails(tmp_path):
    """Edge 0 given one clock late: each path is read in its idle clocks."""
    record = state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990))
    with pytest.raises(measure.MeasureError, match="under a tenth"):
        read_states(record, 200, first_edge=EDGE0 + T)


def test_states_swapped_commutator_fails(tmp_path):
    """VOUT reading path B's other half: fc can't show it near fs/4, the VOUT check must."""
    record = state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990))
    data = np.loadtxt(record)
    odd = np.floor((data[:, 0] - EDGE0) / T).astype(int) % 2 == 1
    data[odd, 1] = 2 * VREF - data[odd, 1]
    np.savetxt(record, data)
    with pytest.raises(measure.MeasureError, match="VOUT reads"):
        read_states(record, 207)


def test_states_dead_path_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="under a tenth"):
        read_states(state_record(tmp_path / "r.txt", 207, (0.9995, 0.9990), gains=(1.0, 0.05)), 207)
