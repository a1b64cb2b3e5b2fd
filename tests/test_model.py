import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import veepath_model as vm  # noqa: E402

FS = 200e3
T = 1 / FS
EDGE0 = 37.5e-6
LEAD = 0.2e-6
CASES = ROOT / "tests" / "cases"


# ---- retention ----

def test_retention_reads_a_known_decay():
    u, g, mu = 0.2, 0.98, 0.003
    d = -2 * u * g * (1 - mu) ** np.arange(9)
    got_g, got_mu, level = vm.retention(d, u)
    assert got_g == pytest.approx(g, rel=1e-12)
    assert got_mu == pytest.approx(mu, rel=1e-9)
    assert level == pytest.approx(-u * g)


def test_retention_fails_on_a_sign_change_or_a_short_hold():
    with pytest.raises(ValueError):
        vm.retention([0.4, 0.1, -0.1, -0.3], -0.2)
    with pytest.raises(ValueError):
        vm.retention([0.4, 0.39], -0.2)


# ---- the model reads what it was given ----

@pytest.mark.parametrize("mu_neg, mu_pos", [(0.01, 0.004), (0.004, 0.01)])
def test_model_reads_each_polarity_as_its_radius(mu_neg, mu_pos):
    """A 0.2 V pulse leaves y_A < 0 and y_B > 0: each path must decay by its own polarity's loss."""
    levels = (-0.2, -0.05, 0.05, 0.2)
    path = vm.Path(mu=(mu_neg, mu_neg, mu_pos, mu_pos), g=(1.0,) * 4, levels=levels)
    w = vm.run(vm.pulse_input(0.2, 5), 220, a=path, b=path)
    got = measure.impulse_figures(w[5:205], 0.2, FS, first=5)
    assert got["radius_a"] == pytest.approx(math.sqrt(1 - mu_neg), abs=1e-5)
    assert got["radius_b"] == pytest.approx(math.sqrt(1 - mu_pos), abs=1e-5)
    assert got["pole_radius"] == pytest.approx(math.sqrt(1 - max(mu_neg, mu_pos)), abs=1e-5)


def test_model_gain_follows_the_step_sign():
    levels = (-0.2, 0.2)
    path = vm.Path(mu=(0.0, 0.0), g=(0.9, 1.1), levels=levels)
    w = vm.run(vm.pulse_input(0.2, 5), 12, a=path, b=path)
    assert w[5] == pytest.approx(0.2 * 1.1)    # path B, c = +: y_B = +0.2 g(+)
    assert w[6] == pytest.approx(0.2 * 0.9)    # path A, c = -: y_A = -0.2 g(-), w = c y_A


def test_model_noise_cancels_between_pulsed_and_unpulsed():
    path = vm.Path(mu=0.004, noise=1e-3)
    pulsed = vm.run(vm.pulse_input(0.2, 5), 100, a=path, b=path, seed=3)
    unpulsed = vm.run(vm.pulse_input(0.0, 5), 100, a=path, b=path, seed=3)
    assert np.std(unpulsed) > 1e-3
    assert np.allclose(pulsed - unpulsed, vm.run(vm.pulse_input(0.2, 5), 100, a=vm.Path(mu=0.004), b=vm.Path(mu=0.004)))


# ---- noise arithmetic ----

def test_ktc_of_the_sampling_caps():
    """2 kT/Cs with Cs = 2 pF at 105 C is 72.3 uV a sample, 10.2 uV in 49 to 51 kHz."""
    sigma = vm.ktc(2e-12, 105.0)
    assert sigma == pytest.approx(math.sqrt(2 * 1.380649e-23 * 378.15 / 2e-12), rel=1e-12)
    assert sigma == pytest.approx(72.3e-6, abs=0.1e-6)
    assert vm.input_noise(sigma, 0.0, 0.0, 1.0) == pytest.approx(sigma * 0.1414, rel=1e-3)


def test_input_noise_refers_the_state_through_the_gain_and_the_reset_as_vin():
    assert vm.input_noise(0.0, 0.0, 1e-3, 0.5) == pytest.approx(2e-3 * math.sqrt(2e3 / 100e3), rel=1e-12)
    assert vm.input_noise(0.0, 1e-3, 0.0, 0.5) == pytest.approx(1e-3 * math.sqrt(2e3 / 100e3), rel=1e-12)
    assert vm.input_noise(2e-6, 4e-6, 4e-6, 1.0) == pytest.approx(6e-6 * math.sqrt(0.02), rel=1e-12)


WHITE_FREQ = np.logspace(1, 9, 161)


def test_reset_term_of_a_white_density():
    """100 nV/rtHz from 10 Hz to 1 GHz, Td = 1/(2 fs) = 2.5 us:
    integral 1e-14 (1 - cos(2 pi f Td)) df = 1e-14 ((1e9 - 10) - (sin(2 pi 1e9 Td) - sin(2 pi 10 Td)) / (2 pi Td))
    = 1e-14 ((1e9 - 10) - (0 - 1.5708e-4) / 1.5708e-5) = 1e-14 (1e9 - 10 + 10) = 1e-5 V^2 a half,
    and the two halves at VIN 2e-5 V^2: 4.472 mV a sample, 632.5 uV in 49 to 51 kHz."""
    density = np.full(161, 100e-9)
    assert vm.sampled(WHITE_FREQ, density) == pytest.approx(math.sqrt(1e-5), rel=1e-4)
    sigma = vm.ota_reset(WHITE_FREQ, density)
    assert sigma == pytest.approx(4.4721e-3, rel=1e-4)
    assert vm.input_noise(0.0, sigma, 0.0, 0.98) == pytest.approx(632.46e-6, rel=1e-4)


def test_slow_noise_is_common_to_reset_and_phase_1():
    density = np.where(WHITE_FREQ < 1e3, 1e-6, 1e-15)
    assert vm.sampled(WHITE_FREQ, density) < 0.02 * math.sqrt(np.trapezoid(density ** 2, WHITE_FREQ))


def read_case(name):
    """A spectrum case as columns, however garbled; an empty file gives no rows."""
    rows = [[float(word) for word in line.split()] for line in (CASES / name).read_text().splitlines() if line.strip()]
    data = np.array(rows, float).reshape(-1, 2)
    return data[:, 0], data[:, 1]


GARBLED = ["reset_short.txt", "reset_repeated_frequency.txt", "reset_falling_frequency.txt",
           "reset_negative_density.txt", "reset_nan_density.txt", "reset_empty.txt"]


@pytest.mark.parametrize("case", GARBLED)
def test_reset_term_refuses_a_garbled_spectrum(case):
    with pytest.raises(ValueError):
        vm.ota_reset(*read_case(case))


def test_reset_term_refuses_unequal_columns():
    with pytest.raises(ValueError):
        vm.ota_reset(WHITE_FREQ, np.full(160, 1e-7))


# ---- the model bench's Python step on synthetic runs ----

def write_retention(folder, u, g, mu, steps):
    """D over the path bench's run: 0 until A's active clock 2, then -2 u g (1 - mu)^k."""
    folder.mkdir(parents=True)
    rows = []
    for n in range(0, 3 + 2 * steps + 1):
        k = (n - 2) // 2
        value = 0.0 if n < 2 else -2 * u * g * (1 - mu) ** k
        start = EDGE0 + n * T
        rows += [(start + 1e-9, value), (start + T - 1e-9, value)]
    np.savetxt(folder / "vout.txt", rows)
    (folder / "figures.txt").write_text("delay_a_ns = 4.6\ndelay_b_ns = 4.7\n")


def bench_args(tmp_path, transistors, steps=8):
    """Path A holds y < 0 (mu 0.002) and B y > 0 (mu 0.004); the 50 mV runs have their own gain."""
    mus = {0.2: 0.002, -0.2: 0.004, 0.05: 0.002, -0.05: 0.004}
    gains = {0.2: 0.99, -0.2: 0.99, 0.05: 0.98, -0.05: 0.97}
    args = []
    for u in (0.2, -0.2, 0.05, -0.05, 0.0):
        write_retention(tmp_path / f"u{u}", u, gains.get(u, 1.0), mus.get(u, 0.0), steps)
        args += ["--retention", str(tmp_path / f"u{u}"), str(u)]
    noise = tmp_path / "noise"
    noise.mkdir()
    freq = np.logspace(1, 9, 161)
    np.savetxt(noise / "vout.txt", np.column_stack([freq, np.full(161, 10e-9)]))
    np.savetxt(noise / "reset.txt", np.column_stack([freq, np.full(161, 20e-9)]))
    (noise / "figures.txt").write_text("ota_vout_dc = 0.3\ntemp_c = 27\ncs_pf = 2.0\nota_state_uvrms = 316\n")
    args += ["--steps", str(steps), "--noise", str(noise), "--period", "5e-6", "--first-edge", str(EDGE0),
             "--lead", str(LEAD), "--first", "5", "--count", "59"]
    if transistors:
        (tmp_path / "impulse.log").write_text(transistors)
        args += ["--transistors", str(tmp_path / "impulse.log")]
    return args


TRANSISTORS = "fc_hz = 50000\npole_radius = 0.998\npeak_gain_db = 45\n"


def printed(capsys):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in capsys.readouterr().out.splitlines())}


def test_bench_reads_the_parameters_and_the_noise(tmp_path, capsys):
    assert model_bench.main(bench_args(tmp_path, TRANSISTORS)) == 0
    got = printed(capsys)
    assert got["g_neg_200mv"] == pytest.approx(0.99, rel=1e-6)
    assert got["g_neg_50mv"] == pytest.approx(0.98, rel=1e-6)
    assert got["g_pos_50mv"] == pytest.approx(0.97, rel=1e-6)
    assert got["mu_neg_200mv"] == pytest.approx(0.002, rel=1e-6)
    assert got["mu_pos_200mv"] == pytest.approx(0.004, rel=1e-6)
    assert got["delta_a_ns"] == 4.6 and got["delta_b_ns"] == 4.7
    assert got["model_pole_radius"] == pytest.approx(math.sqrt(1 - 0.004), abs=2e-5)
    # the joint fit's centre is pulled some 16 Hz by the unequal path radii
    assert got["model_fc_hz"] == pytest.approx(50e3, abs=25)
    # white densities from 10 Hz to 1 GHz, each sample 1e9 Hz times its density squared (as in
    # test_reset_term_of_a_white_density): the state 10 nV/rtHz, each half's Cs 20 nV/rtHz
    path_gain = (0.99 + 0.99 + 0.98 + 0.97) / 4
    state = math.sqrt(1e-16 * 1e9) / path_gain * math.sqrt(0.02)
    reset = math.sqrt(2 * 4e-16 * 1e9) * math.sqrt(0.02)
    ktc = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12) * math.sqrt(0.02)
    assert got["ota_p1_uvrms"] == pytest.approx(1e6 * state, rel=1e-3)
    assert got["ota_reset_uvrms"] == pytest.approx(1e6 * reset, rel=1e-3)
    assert got["ktc_uvrms"] == pytest.approx(1e6 * ktc, rel=1e-3)
    assert got["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(state ** 2 + reset ** 2 + ktc ** 2), rel=1e-3)
    assert got["peak_err_db"] == pytest.approx(abs(got["model_window_peak_gain_db"] - 45), abs=1e-6)


@pytest.mark.parametrize("bad", ["no_baseline", "no_noise_figure", "garbled_transistors", "missing_record",
                                 "no_reset_record", *GARBLED])
def test_bench_fails_on_missing_or_garbled_input(tmp_path, capsys, bad):
    args = bench_args(tmp_path, TRANSISTORS)
    if bad == "no_baseline":
        i = args.index("0.0")
        del args[i - 2:i + 1]
    elif bad == "no_noise_figure":
        (tmp_path / "noise" / "figures.txt").write_text("temp_c = 27\n")
    elif bad == "no_reset_record":
        (tmp_path / "noise" / "reset.txt").unlink()
    elif bad in GARBLED:
        (tmp_path / "noise" / "reset.txt").write_text((CASES / bad).read_text())
    elif bad == "garbled_transistors":
        (tmp_path / "impulse.log").write_text("fc_hz = 50000\npeak_gain_db = nope\n")
    else:
        (tmp_path / "u0.2" / "vout.txt").unlink()
    assert model_bench.main(args) == 2
    assert capsys.readouterr().out == ""
