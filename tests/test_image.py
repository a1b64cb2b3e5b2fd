"""Cases for model/image.py: the model's image for known gain and timing mismatch, in both orders,
and deck output that must fail."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import image  # noqa: E402

EDGE = 120e-9         # a common sampling delay, s

GOOD = """g_a = 1.004
g_b = 0.996
gain_diff = 0.008
delta_a_ns = 121.5
delta_b_ns = 120.25
top_a_ns = 93.9
top_b_ns = 113.3
"""


def expected_gain_image(g_a, g_b):
    """The image of a gain mismatch alone: (g_A - g_B) / (g_A + g_B) of the tone."""
    return 20 * math.log10(abs(g_a - g_b) / (g_a + g_b))


# ---- the model's image ----

@pytest.mark.parametrize("order", ["a_larger", "b_larger"])
def test_image_grows_with_the_gain_difference(order):
    images = []
    for diff in (0.002, 0.01, 0.04):
        g_a, g_b = (1 + diff / 2, 1 - diff / 2) if order == "a_larger" else (1 - diff / 2, 1 + diff / 2)
        images.append(image.image_dbc(g_a, g_b, EDGE, EDGE))
        assert images[-1] == pytest.approx(expected_gain_image(g_a, g_b), abs=0.1)
    assert images[0] < images[1] < images[2]


def test_image_is_the_same_in_both_orders():
    assert image.image_dbc(1.01, 0.99, EDGE, EDGE) == pytest.approx(image.image_dbc(0.99, 1.01, EDGE, EDGE), abs=0.01)


def test_one_percent_is_near_minus_46_dbc():
    assert image.image_dbc(1.005, 0.995, EDGE, EDGE) == pytest.approx(-46.0, abs=0.1)


def test_equal_paths_read_a_very_low_image():
    assert image.image_dbc(0.998, 0.998, EDGE, EDGE) < -150


@pytest.mark.parametrize("skew", [10e-9, -10e-9])
def test_sampling_skew_reads_as_its_phase(skew):
    expected = 20 * math.log10(math.pi * image.FIN * abs(skew))
    assert image.image_dbc(1.0, 1.0, EDGE + skew, EDGE) == pytest.approx(expected, abs=0.1)


def test_common_delay_makes_no_image():
    assert image.image_dbc(1.0, 1.0, 400e-9, 400e-9) < -150


# ---- the command ----

def run(path):
    return subprocess.run([sys.executable, str(ROOT / "model" / "image.py"), str(path)],
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_command_prints_the_figures(tmp_path):
    paths = tmp_path / "paths.txt"
    paths.write_text(GOOD)
    result = run(paths)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert list(out) == ["g_a", "g_b", "gain_diff", "delta_a_ns", "delta_b_ns", "top_a_ns", "top_b_ns", "image_dbc"]
    assert out["gain_diff"] == pytest.approx(0.008)
    gain = expected_gain_image(1.004, 0.996)
    skew = 20 * math.log10(math.pi * image.FIN * 1.25e-9)
    # the two images add in quadrature: the gain term is in phase with the tone, the skew's in quadrature
    both = 10 * math.log10(10 ** (gain / 10) + 10 ** (skew / 10))
    assert out["image_dbc"] == pytest.approx(both, abs=0.1)


BAD = {
    "missing": None,
    "empty": "",
    "garbled": GOOD.replace("g_b = 0.996", "g_b = zero-point-nine"),
    "no_skew": GOOD.replace("delta_b_ns = 120.25\n", ""),
    "twice": GOOD + "g_a = 1.0\n",
    "not_finite": GOOD.replace("g_a = 1.004", "g_a = nan"),
    "no_equals": GOOD + "image paths ran\n",
    "diff_disagrees": GOOD.replace("gain_diff = 0.008", "gain_diff = 0.004"),
    "skew_too_long": GOOD.replace("delta_b_ns = 120.25", "delta_b_ns = 3000"),
    "cut_short": GOOD[:30],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_fails_on_missing_or_garbled_output(tmp_path, capsys, case):
    paths = tmp_path / "paths.txt"
    if BAD[case] is not None:
        paths.write_text(BAD[case])
    assert image.main([str(paths)]) != 0
    out, err = capsys.readouterr()
    assert "image_dbc" not in out
    assert "error" in err


def test_command_exits_non_zero_without_the_deck_output(tmp_path):
    result = run(tmp_path / "paths.txt")
    assert result.returncode != 0
    assert "image_dbc" not in result.stdout
