import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("run_march", ROOT / "benches" / "run_march.py")
run_march = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_march)


def run_folder(tmp_path, case=None):
    """A run folder as signoff sim leaves it, with the post-step's output copied from a case."""
    folder = tmp_path / "spec" / "pattern" / "tt_speed_1.0_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("sram16x16 march\n.end\n")
    if case:
        shutil.copy(CASES / case, folder / run_march.POST_OUTPUT)
    return folder


def test_good_output_gives_its_line(tmp_path):
    run_folder(tmp_path, "march_good.log")
    result = run_march.read_result(tmp_path)
    assert result == run_march.Result(512, 921.81)
    line = run_march.result_line("fast mode, tt, 1.2 V", result, 1234.4)
    assert line == "fast mode, tt, 1.2 V   PASS  bits 512 of 512  least split 921.8 mV  CPU 1234 s"


@pytest.mark.parametrize("case", ["march_garbled.log", "march_truncated.log", "empty.dat"])
def test_bad_output_fails(tmp_path, case):
    run_folder(tmp_path, case)
    with pytest.raises(run_march.MarchError):
        run_march.read_result(tmp_path)


def test_missing_output_fails(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(run_march.MarchError):
        run_march.read_result(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(run_march.MarchError):
        run_march.read_result(tmp_path)


def test_two_run_folders_fail(tmp_path):
    run_folder(tmp_path, "march_good.log")
    other = tmp_path / "spec" / "pattern" / "tt_speed_1.0_vdd_0.9"
    shutil.copytree(tmp_path / "spec" / "pattern" / "tt_speed_1.0_vdd_1.2", other)
    with pytest.raises(run_march.MarchError):
        run_march.read_result(tmp_path)


@pytest.mark.parametrize("text", [
    "bits_ok = 512\nsplit_min_mv = nan\n",
    "bits_ok = 511.5\nsplit_min_mv = 480\n",
    "bits_ok = 513\nsplit_min_mv = 480\n",
    "bits_ok = 512\nsplit_min_mv = 480\nbits_ok = 500\n",
    "split_min_mv = 480\n",
])
def test_bad_figures_fail(text):
    with pytest.raises(run_march.MarchError):
        run_march.parse_figures(text)


def test_lost_bits_fail():
    result = run_march.parse_figures("bits_ok = 500\nsplit_min_mv = 103.2\n")
    assert " FAIL  bits 500 of 512 " in run_march.result_line("slow mode, tt, 0.8 V", result, 2000)


def test_one_failed_march_fails_the_whole():
    good = run_march.Result(512, 480.12)
    outcomes = [(True, "", good), (True, "", run_march.Result(512, 103.24)), (False, "", None)]
    passed, line = run_march.summary(outcomes, 4000.4, 1800)
    assert not passed
    assert line == ("march FAIL: 2 of 3 marches pass, bits 1024 of 1536, least split 103.2 mV, "
                    "CPU 4000 s, wall 30.0 min")


def test_march_lengths():
    assert run_march.length_ns(1) == 200
    assert run_march.length_ns(0) == 328


def test_marches_cover_the_corners_outside_ci():
    # The locked march rows take tt, ss and ff in CI; this target runs tt, sf and fs in each mode.
    modes = {(1, None), (0, 0.9), (0, 0.8)}
    for corner in ("tt", "sf", "fs"):
        held = {(m.speed, None if m.speed else m.vdd) for m in run_march.MARCHES if m.corner == corner}
        assert held == modes, corner
    assert len({m.name for m in run_march.MARCHES}) == len(run_march.MARCHES)


def test_fast_marches_run_at_the_corner_supply():
    supplies = {"tt": 1.2, "sf": 1.08, "fs": 1.32}
    for march in run_march.MARCHES:
        if march.speed:
            assert march.vdd == supplies[march.corner]
