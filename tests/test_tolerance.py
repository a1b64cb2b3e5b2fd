import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import tolerance  # noqa: E402


def make_arm(folder, figures, points, switched):
    folder.mkdir(parents=True)
    log = ["", "Circuit: * run at tt, 1.2 v, 27 c", f"Accepted timepoints = {points[0]}"]
    if switched:
        log += ["options from 4e-05 s: reltol 0.001 trtol 7 vntol 1e-06 chgtol 1e-14",
                f"Accepted timepoints = {points[1]}"]
    (folder / "run.log").write_text("\n".join(log + ["ready_us = 37.5085"]) + "\n")
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return folder


RECORD = {"radius_a": 0.9996, "radius_b": 0.9997, "fc_hz": 50000.2}


def arms(tmp_path, loose_figures, loose_points=(9000, 30000), switched=True):
    tight = make_arm(tmp_path / "tight", RECORD, (100000,), False)
    loose = make_arm(tmp_path / "loose", loose_figures, loose_points, switched)
    return tight, loose


def test_agreeing_arms_pass(tmp_path):
    tight, loose = arms(tmp_path, {"radius_a": 0.99960005, "radius_b": 0.9997, "fc_hz": 50000.9})
    rows = tolerance.compare("record", tight, loose)
    assert all(row[-1] for row in rows)
    assert tolerance.main(["record", "--tight", str(tight), "--loose", str(loose)]) == 0


@pytest.mark.parametrize("path", ["radius_a", "radius_b"])
def test_a_loss_four_percent_off_is_missed(tmp_path, path):
    # 1 - r^2 at r = 0.9996 is 8.0e-4; 4 % more is 8.32e-4
    figures = dict(RECORD)
    figures[path] = (1 - 1.04 * (1 - RECORD[path] ** 2)) ** 0.5
    tight, loose = arms(tmp_path, figures)
    assert tolerance.main(["record", "--tight", str(tight), "--loose", str(loose)]) == 1


def test_fc_two_hertz_off_is_missed(tmp_path):
    tight, loose = arms(tmp_path, dict(RECORD, fc_hz=50002.2))
    assert tolerance.main(["record", "--tight", str(tight), "--loose", str(loose)]) == 1


def test_same_options_fail(tmp_path):
    tight, loose = arms(tmp_path, RECORD, loose_points=(10000, 95000))
    with pytest.raises(tolerance.StudyError, match="same options"):
        tolerance.compare("record", tight, loose)


def test_an_arm_that_did_not_switch_fails(tmp_path):
    tight, loose = arms(tmp_path, RECORD, loose_points=(30000,), switched=False)
    with pytest.raises(tolerance.StudyError, match="did not"):
        tolerance.compare("record", tight, loose)


def test_a_missing_figure_or_log_fails(tmp_path):
    tight, loose = arms(tmp_path, {"radius_a": 0.9996, "fc_hz": 50000.2})
    assert tolerance.main(["record", "--tight", str(tight), "--loose", str(loose)]) == 2
    (tight / "run.log").unlink()
    with pytest.raises(tolerance.StudyError):
        tolerance.compare("record", tight, loose)


def test_wakeup_ready_eleven_ns_off_is_missed(tmp_path):
    tight = make_arm(tmp_path / "tight", {"t_ready_us": 29.98, "settle_mv": 0.001}, (100000,), False)
    loose = make_arm(tmp_path / "loose", {"t_ready_us": 29.991, "settle_mv": 0.001}, (20000, 60000), True)
    assert tolerance.main(["wakeup", "--tight", str(tight), "--loose", str(loose)]) == 1
