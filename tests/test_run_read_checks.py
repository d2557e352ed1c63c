import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("run_read_checks", ROOT / "benches" / "run_read_checks.py")
run_read_checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_read_checks)

KICK = next(check for check in run_read_checks.CHECKS if check.bench == "sa_kick")
SPLIT = next(check for check in run_read_checks.CHECKS if check.bench == "read_0v8")


def case(name):
    return (CASES / name).read_text()


def test_good_kickback_passes():
    passed, line = run_read_checks.verdict(KICK, 0, case("read_checks_kick_good.log"))
    assert passed
    assert line.startswith("sa_kickback      PASS  kick_mv 143.77 (at most 200 mV)")


def test_kickback_over_its_bound_fails():
    passed, line = run_read_checks.verdict(KICK, 0, case("read_checks_kick_high.log"))
    assert not passed and " FAIL  kick_mv 251.2 " in line


@pytest.mark.parametrize("name", ["read_checks_kick_missing.log", "read_checks_kick_nan.log",
                                  "read_checks_kick_twice.log"])
def test_unreadable_output_fails(name):
    passed, _line = run_read_checks.verdict(KICK, 0, case(name))
    assert not passed


def test_failed_run_fails_with_good_figures():
    passed, line = run_read_checks.verdict(KICK, 1, case("read_checks_kick_good.log"))
    assert not passed and "signoff sim exited 1" in line


def test_split_check_is_the_solid_word_read_at_0v8():
    assert SPLIT.corner == "ss"
    assert set(SPLIT.at) == {"speed=0", "vdd=0.8", "temp=0"}
    assert SPLIT.least == 0 and SPLIT.most is None
