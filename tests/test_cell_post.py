import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GRID = np.linspace(0.0, 1.0, 1001)
TIME = np.linspace(5e-9, 105e-9, 1001)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def write(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def inverter(trip, gain=4):
    edge = 1 / (2 * gain)
    return np.interp(GRID, [0, trip - edge, trip + edge, 1], [1, 1, 0, 0])


def flip(at):
    """Written node and partner for a line falling from 1 V at 5 ns to 0 V at 105 ns."""
    high = np.clip((at + 10e-9 - TIME) / 20e-9, 0, 1)
    return high, 1 - high


def make_run(folder):
    write(folder / "snm_q.dat", ["v-sweep", "v(xc.q)", "v(xc.qb)"], [GRID, GRID, inverter(0.5)])
    write(folder / "snm_qb.dat", ["v-sweep", "v(xc.qb)", "v(xc.q)"], [GRID, GRID, inverter(0.4)])
    line = 1 - (TIME - 5e-9) / 100e-9
    write(folder / "wtv_q.dat", ["time", "v(wbl)", "v(xc.q)", "v(xc.qb)"], [TIME, line, *flip(75e-9)])
    write(folder / "wtv_qb.dat", ["time", "v(wblb)", "v(xc.qb)", "v(xc.q)"], [TIME, line, *flip(80e-9)])


def run_post(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "sramchar.cell_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_figures(tmp_path):
    # Butterfly of the gain-4 curves tripping at 0.5 and 0.4 V (see test_snm): 295 mV.
    # Write trips: 1 - 0.70 = 300 mV on the Q side, 1 - 0.75 = 250 mV on the QB side.
    make_run(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures == {"hold_snm_mv": pytest.approx(295.0, abs=0.01), "wtv_mv": pytest.approx(250.0, abs=0.01)}


@pytest.mark.parametrize("name", ["snm_q.dat", "snm_qb.dat", "wtv_q.dat", "wtv_qb.dat"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["snm_q.dat", "wtv_qb.dat"])
def test_garbled_file_fails(tmp_path, name):
    make_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_empty_and_truncated_files_fail(tmp_path):
    make_run(tmp_path)
    (tmp_path / "snm_qb.dat").write_text("")
    assert run_post(tmp_path) == (1, {})
    make_run(tmp_path)
    text = (tmp_path / "wtv_q.dat").read_text()
    (tmp_path / "wtv_q.dat").write_text(text[: len(text) // 2])
    assert run_post(tmp_path) == (1, {})


def test_stale_sweep_fails(tmp_path):
    # A butterfly file whose forced node does not follow its sweep column.
    make_run(tmp_path)
    write(tmp_path / "snm_qb.dat", ["v-sweep", "v(xc.qb)", "v(xc.q)"], [GRID, inverter(0.4), GRID])
    assert run_post(tmp_path) == (1, {})


def test_cell_not_set_fails(tmp_path):
    make_run(tmp_path)
    line = 1 - (TIME - 5e-9) / 100e-9
    high, low = flip(75e-9)
    write(tmp_path / "wtv_q.dat", ["time", "v(wbl)", "v(xc.q)", "v(xc.qb)"], [TIME, line, low, high])
    assert run_post(tmp_path) == (1, {})


def test_no_run_folder_fails(tmp_path):
    assert run_post(None) == (1, {})
    assert run_post(tmp_path / "absent") == (1, {})
