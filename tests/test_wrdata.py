from pathlib import Path

import numpy as np
import pytest

from sramchar.wrdata import WrdataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_paired_columns():
    data = read_wrdata(CASES / "paired.dat", 2)
    assert np.allclose(data.scale, [0, 1e-9, 2e-9])
    assert np.allclose(data.vectors[0], [1.0, 1.5, 2.0])
    assert np.allclose(data.vectors[1], [2.0, 2.5, 3.0])
    assert data.names is None


@pytest.mark.parametrize("name, single", [("paired_names.dat", False), ("single_names.dat", True)])
def test_names_and_single_scale(name, single):
    data = read_wrdata(CASES / name, 2, single_scale=single)
    assert data.names == ["v(a)", "v(b)"]
    assert np.allclose(data.vector("V(B)"), [2.0, 2.5, 3.0])
    with pytest.raises(WrdataError):
        data.vector("v(c)")


def test_generated_file(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    rows = np.column_stack((time, time * 2, time, -time))
    path = tmp_path / "gen.dat"
    np.savetxt(path, rows, fmt="%.8e")
    data = read_wrdata(path, 2)
    assert np.allclose(data.vectors[1], -time)


@pytest.mark.parametrize("name", ["empty.dat", "garbled.dat", "truncated.dat", "nan.dat", "mixed_scale.dat"])
def test_bad_files_raise(name):
    with pytest.raises(WrdataError):
        read_wrdata(CASES / name, 2)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.dat", 2)


@pytest.mark.parametrize("count, single", [(1, False), (3, False), (1, True), (2, True)])
def test_wrong_vector_count_raises(count, single):
    with pytest.raises(WrdataError):
        read_wrdata(CASES / "paired.dat", count, single_scale=single)


def test_header_only_raises(tmp_path):
    path = tmp_path / "head.dat"
    path.write_text(" time  v(a)  v(b)\n")
    with pytest.raises(WrdataError):
        read_wrdata(path, 2)
