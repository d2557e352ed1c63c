import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sramchar import macro_post
from sramchar.march import BITS, SEQUENCES, start_edges

ROOT = Path(__file__).resolve().parent.parent
NAMES = (["v(tclk)", "v(rdy)", "v(xmacro.sae)"] + [f"v(q{k})" for k in range(BITS)]
         + [f"v(xmacro.rbl{k})" for k in range(BITS)] + [f"v(xmacro.rblb{k})" for k in range(BITS)])
READ_NAMES = NAMES + ["v(xmacro.rpre_n)", "v(xmacro.wpre_n)"] + [f"v(xmacro.rwl{r})" for r in (3, 5, 10, 12)]
FIGURES = ("bits_ok", "split_min_mv", "t_access_ns", "rbl_droop_mv")

# SCHEDULE
READ_COUNTS = 10
WRITE_COUNTS = 9
FIRST_EDGE = 7
SOURCE_LAG_NS = 0.25
VDD = 1.0  # macro rail below the logic rail, so a swapped supply shifts the measured times
VDDL = 1.2

# TIMES IN NS AFTER THE ACCEPTING EDGE
CLOCK_DELAY = 0.04  # v(tclk) is taken behind a bench buffer
SAE_HALF = 6.15  # middle of a 0.1 ns SAE ramp
Q_START = 6.4  # bit k starts k x 10 ps later
Q_RAMP = 0.3  # a bit is within 10% of VDDL 0.27 ns after it starts
DROOP = 0.01  # the line that should stay high droops this much by sense enable
READ_PRECHARGE = 2.0  # counts for which RPRE_N is high from a read's accepting edge
WRITE_PRECHARGE = 2.5  # the same for WPRE_N and a write
CONTROL_DELAY = 0.3  # precharge controls and RWL reach the array this late
RWL_RISE = 0.8  # RWL starts to rise, 0.1 ns ramp


class Record:
    """Piecewise-linear macro waveforms for one bench, with knobs for the faults under test."""

    def __init__(self, bench):
        self.bench = bench
        self.accesses = SEQUENCES[bench]()
        self.edges = start_edges(self.accesses, FIRST_EDGE, READ_COUNTS, WRITE_COUNTS)
        self.reads = [k for k, access in enumerate(self.accesses) if not access.write]
        last = self.accesses[-1]
        self.stop = self.edges[-1] + (WRITE_COUNTS if last.write else READ_COUNTS) + 2
        self.splits = {(r, c): 0.150 + 0.002 * r + 0.001 * c
                       for r in range(len(self.reads)) for c in range(BITS)}
        self.words = [self.accesses[k].data for k in self.reads]  # word shown on Q by each read
        self.reversed = set()  # (read, column) whose lines split the wrong way
        self.q_start = {}  # (read, column) to start time of that Q bit
        self.sensed = [True] * len(self.reads)
        self.sag = {}  # (read, column) to how far both lines sit under VDD as RWL rises
        self.runt = {}  # (control, access) to the least level of the low window after that access

    def signals(self):
        def line(points):
            if points[0][0] > 0:
                points = [(0.0, points[0][1])] + points
            points = points + [(self.stop, points[-1][1])]
            assert np.all(np.diff([t for t, _ in points]) > 0)
            return points

        # CLOCK
        tclk = [(0.0, 0.0)]
        for n in range(1, int(self.stop - 0.6) + 1):
            start = n - 0.025 + CLOCK_DELAY
            tclk += [(start, 0.0), (start + 0.05, VDDL), (start + 0.45, VDDL), (start + 0.5, 0.0)]

        # READY
        rdy = [(FIRST_EDGE - 0.9, 0.0), (FIRST_EDGE - 0.85, VDDL)]
        for k, access in enumerate(self.accesses):
            counts = WRITE_COUNTS if access.write else READ_COUNTS
            edge = self.edges[k]
            rdy += [(edge + 0.1, VDDL), (edge + 0.15, 0.0),
                    (edge + counts - 0.9, 0.0), (edge + counts - 0.85, VDDL)]

        # SENSE ENABLE AND READ BIT LINES
        sae = [(0.0, 0.0)]
        rbl = [[(0.0, VDD)] for _ in range(BITS)]
        rblb = [[(0.0, VDD)] for _ in range(BITS)]
        for r, k in enumerate(self.reads):
            edge = self.edges[k]
            if self.sensed[r]:
                rise = edge + SAE_HALF - 0.05
                sae += [(rise, 0.0), (rise + 0.1, VDD), (rise + 0.5, VDD), (rise + 0.6, 0.0)]
            for c in range(BITS):
                # Both lines fall linearly from 1 ns before SAE_HALF to 0.5 ns after it.
                drop = DROOP + self.splits[r, c]
                begin, low = edge + SAE_HALF - 1.0, edge + SAE_HALF + 0.5
                stay = [(begin, VDD), (low, VDD - 1.5 * DROOP), (edge + 7.0, VDD)]
                fall = [(begin, VDD), (low, VDD - 1.5 * drop), (edge + 7.0, VDD)]
                one = (self.accesses[k].data >> c) & 1
                if (r, c) in self.reversed:
                    one = 1 - one
                rbl[c] += stay if one else fall
                rblb[c] += fall if one else stay

        # PRECHARGE CONTROLS AND READ WORD LINES
        controls = {"rpre_n": [(0.0, 0.0)], "wpre_n": [(0.0, 0.0)]}
        for k, access in enumerate(self.accesses):
            name, counts = ("wpre_n", WRITE_PRECHARGE) if access.write else ("rpre_n", READ_PRECHARGE)
            rise = self.edges[k] + CONTROL_DELAY
            fall = rise + counts
            floor = self.runt.get((name, k), 0.0)
            controls[name] += [(rise, controls[name][-1][1]), (rise + 0.05, VDD), (fall, VDD),
                               (fall + 0.05, floor)]
        rwl = {r: [(0.0, 0.0)] for r in (3, 5, 10, 12)}
        if self.bench == "read":
            for k in self.reads:
                start = self.edges[k] + RWL_RISE
                rwl[self.accesses[k].address] += [(start, 0.0), (start + 0.1, VDD), (start + 1.0, VDD),
                                                  (start + 1.1, 0.0)]
            for (r, c), sag in self.sag.items():
                edge = self.edges[self.reads[r]]
                for lines in (rbl, rblb):
                    points = [p for p in lines[c] if not edge < p[0] < edge + 2.0]
                    points += [(edge + 0.2, VDD - sag), (edge + 1.5, VDD - sag)]
                    lines[c] = sorted(points)

        # OUTPUTS
        q = [[(0.0, 0.0)] for _ in range(BITS)]
        for r, k in enumerate(self.reads):
            for c in range(BITS):
                level = q[c][-1][1]
                new = VDDL * ((self.words[r] >> c) & 1)
                if new != level:
                    start = self.edges[k] + self.q_start.get((r, c), Q_START + 0.01 * c)
                    q[c] += [(start, level), (start + Q_RAMP, new)]

        waves = [line(tclk), line(rdy), line(sae)] + [line(p) for p in q + rbl + rblb]
        if self.bench == "read":
            waves += [line(controls["rpre_n"]), line(controls["wpre_n"])] + [line(rwl[r]) for r in sorted(rwl)]
        return waves

    def write(self, folder):
        signals = self.signals()
        times = [np.arange(0.0, self.stop, 0.1), [self.stop]] + [[t for t, _ in points] for points in signals]
        grid = np.unique(np.round(np.concatenate(times), 6))
        columns = [grid * 1e-9]
        for points in signals:
            columns.append(np.interp(grid, [t for t, _ in points], [v for _, v in points]))
        names = READ_NAMES if self.bench == "read" else NAMES
        np.savetxt(folder / f"{self.bench}.txt", np.column_stack(columns), fmt="%.12e",
                   header=" ".join(["time"] + names), comments="")
        if self.bench == "read":
            (folder / "read_windows.txt").write_text(f"{READ_PRECHARGE} {WRITE_PRECHARGE}\n")
        (folder / f"{self.bench}_schedule.txt").write_text(
            f"{READ_COUNTS} {WRITE_COUNTS} {FIRST_EDGE} {SOURCE_LAG_NS} {VDD} {VDDL}\n")


def post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "sramchar.macro_post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def assert_fails(result):
    assert result.returncode != 0
    assert not any(name in result.stdout for name in FIGURES)


# PATTERN

def test_pattern_all_right(tmp_path):
    record = Record("pattern")
    assert len(record.reads) == 32
    record.splits[17, 9] = 0.0873
    record.write(tmp_path)
    result = post("pattern", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bits_ok"] == 512
    assert found["split_min_mv"] == pytest.approx(87.30, abs=0.011)


def test_pattern_one_bit_wrong(tmp_path):
    record = Record("pattern")
    record.words[20] ^= 1 << 5
    record.write(tmp_path)
    result = post("pattern", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bits_ok"] == 511
    assert found["split_min_mv"] == pytest.approx(150.00, abs=0.011)


def test_pattern_wrong_polarity_split(tmp_path):
    # Read 5 at column 3 splits by 150 + 10 + 3 mV, the wrong way
    record = Record("pattern")
    record.reversed.add((5, 3))
    record.write(tmp_path)
    result = post("pattern", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["bits_ok"] == 512
    assert found["split_min_mv"] == pytest.approx(-163.00, abs=0.011)


def test_pattern_short_record_fails(tmp_path):
    # The record ends 0.3 ns after the final edge, before the last Q sample at 0.5 ns.
    record = Record("pattern")
    record.stop -= 1.7
    record.write(tmp_path)
    assert_fails(post("pattern", tmp_path))


# READ ACCESS

def read_record():
    record = Record("read")
    assert len(record.reads) == 6

    # The first read is the slowest but is not timed, since Q starts from no read.
    for c in range(BITS):
        record.q_start[0, c] = 7.5

    # Bit 6 of the third read is last, within 10% of VDDL at 6.733 + 0.27 ns.
    record.q_start[2, 6] = 6.733
    return record


def test_read_access_time(tmp_path):
    record = read_record()
    record.splits[1, 12] = 0.0951
    record.write(tmp_path)
    result = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["t_access_ns"] == pytest.approx(6.733 + 0.27 - CLOCK_DELAY, abs=0.0006)
    assert found["split_min_mv"] == pytest.approx(95.10, abs=0.011)


def test_read_access_without_late_bit(tmp_path):
    # Bit 15 is then last in both timed reads, starting at 6.55 ns.
    record = read_record()
    del record.q_start[2, 6]
    record.write(tmp_path)
    result = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_access_ns"] == pytest.approx(6.55 + 0.27 - CLOCK_DELAY, abs=0.0006)


def test_read_precharge_levels_and_droop(tmp_path):
    # Column 11 of the fourth read (the first after the solid-word writes) starts 23.4 mV low,
    # and the low window of WPRE_N after the first write reaches only 0.61 V.
    record = read_record()
    record.sag[3, 11] = 0.0234
    record.sag[1, 2] = 0.0071
    record.runt["wpre_n", 0] = 0.61
    record.write(tmp_path)
    result = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["rbl_droop_mv"] == pytest.approx(23.4, abs=0.01)
    assert found["wpre_n_low_v"] == pytest.approx(0.61, abs=0.001)
    assert found["wpre_n_high_v"] == pytest.approx(VDD, abs=0.001)
    assert found["rpre_n_low_v"] == pytest.approx(0.0, abs=0.001)
    assert found["rpre_n_high_v"] == pytest.approx(VDD, abs=0.001)
    assert "wpre_n low window from 9.50 ns to 17.50 ns: least 0.610 V" in result.stdout


def test_read_droop_in_either_order(tmp_path):
    record = read_record()
    record.sag[1, 2] = 0.0071
    record.sag[3, 11] = 0.0034
    record.write(tmp_path)
    result = post("read", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rbl_droop_mv"] == pytest.approx(7.1, abs=0.01)


def test_missing_read_windows(tmp_path):
    read_record().write(tmp_path)
    (tmp_path / "read_windows.txt").unlink()
    assert_fails(post("read", tmp_path))


def test_read_in_current_folder(tmp_path, monkeypatch, capsys):
    read_record().write(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert macro_post.main("read") == 0
    found = figures(capsys.readouterr().out)
    assert found["t_access_ns"] == pytest.approx(6.733 + 0.27 - CLOCK_DELAY, abs=0.0006)


@pytest.mark.parametrize("read", [0, 2])
def test_read_wrong_word_fails(tmp_path, read):
    record = read_record()
    record.words[read] ^= 1 << 4
    record.write(tmp_path)
    result = post("read", tmp_path)
    assert_fails(result)
    assert f"{record.words[read]:#06x}" in result.stderr


# BROKEN INPUTS

def test_missing_data_file(tmp_path):
    read_record().write(tmp_path)
    (tmp_path / "read.txt").unlink()
    assert_fails(post("read", tmp_path))


def test_missing_schedule(tmp_path):
    read_record().write(tmp_path)
    (tmp_path / "read_schedule.txt").unlink()
    assert_fails(post("read", tmp_path))


@pytest.mark.parametrize("schedule", ["10 9 7 0.15 1.0", "10 9 7 0.15 1.0 1.2 1.2",
                                      "10 9 7 0.15 1.0 x1.2", ""])
def test_bad_schedule(tmp_path, schedule):
    read_record().write(tmp_path)
    (tmp_path / "read_schedule.txt").write_text(schedule + "\n")
    assert_fails(post("read", tmp_path))


def edit_rows(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def garble(lines):
    tokens = lines[300].split()
    tokens[20] = "1.2e-0x"
    lines[300] = " ".join(tokens)
    return lines


def drop_token(lines):
    lines[300] = " ".join(lines[300].split()[:-1])
    return lines


def rename_vector(lines):
    lines[0] = lines[0].replace("v(xmacro.rblb7)", "v(xmacro.rblb7x)")
    return lines


def drop_vector(lines):
    index = (["time"] + NAMES).index("v(q9)")
    return [" ".join(t for i, t in enumerate(line.split()) if i != index) for line in lines]


def drop_header(lines):
    return lines[1:]


def pair_scale(lines):
    # The layout written without wr_singlescale: every vector has its own time column
    rows = [line.split() for line in lines]
    return [" ".join(t for value in row[1:] for t in (row[0], value)) for row in rows]


@pytest.mark.parametrize("change", [garble, drop_token, rename_vector, drop_vector, drop_header, pair_scale])
def test_bad_data_file(tmp_path, change):
    read_record().write(tmp_path)
    edit_rows(tmp_path / "read.txt", change)
    assert_fails(post("read", tmp_path))


def test_bad_data_file_pattern(tmp_path):
    Record("pattern").write(tmp_path)
    edit_rows(tmp_path / "pattern.txt", garble)
    assert_fails(post("pattern", tmp_path))


def test_no_sense_enable_fails(tmp_path):
    record = read_record()
    record.sensed[2] = False
    record.write(tmp_path)
    assert_fails(post("read", tmp_path))


def test_unknown_bench_fails(tmp_path):
    read_record().write(tmp_path)
    assert_fails(post("power", tmp_path))


# MODE CHANGE

class ModeRecord:
    """Q waveforms of the mode bench: 16 writes, 16 slow reads and 16 fast reads with pauses between."""

    def __init__(self):
        self.accesses = SEQUENCES["mode"]()
        writes = [7 + 3 * k for k in range(16)]
        slow = [80 + 4 * k for k in range(16)]
        fast = [170 + 3 * k for k in range(16)]
        self.edges = writes + slow + fast + [fast[-1] + 3]
        self.reads = [k for k, access in enumerate(self.accesses) if not access.write]
        self.words = [self.accesses[k].data for k in self.reads]
        self.stop = self.edges[-1] + 2

    def write(self, folder, schedule=None):
        grid = np.round(np.arange(0.0, self.stop, 0.05), 6)
        columns = [grid * 1e-9, VDDL * (np.sin(2 * np.pi * grid) > 0), np.full_like(grid, VDDL)]
        for c in range(BITS):
            level = np.zeros_like(grid)
            for r, k in enumerate(self.reads):
                start = self.edges[k] + Q_START - 4.0
                level = np.where(grid >= start, VDDL * ((self.words[r] >> c) & 1), level)
            columns.append(level)
        names = ["v(tclk)", "v(rdy)"] + [f"v(q{k})" for k in range(BITS)]
        np.savetxt(folder / "mode.txt", np.column_stack(columns), fmt="%.12e",
                   header=" ".join(["time"] + names), comments="")
        if schedule is None:
            schedule = [VDD, VDDL] + self.edges
        (folder / "mode_schedule.txt").write_text(" ".join(f"{x:g}" for x in schedule) + "\n")


def test_mode_all_right(tmp_path):
    record = ModeRecord()
    assert len(record.reads) == 32
    record.write(tmp_path)
    result = post("mode", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits_ok": 512}


@pytest.mark.parametrize("read, bits", [(3, 1 << 7), (20, 0x0101), (31, 1)])
def test_mode_wrong_bits(tmp_path, read, bits):
    # A slow read with one bit wrong, a fast read with two, and the last read with one
    record = ModeRecord()
    record.words[read] ^= bits
    record.write(tmp_path)
    result = post("mode", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bits_ok"] == 512 - bin(bits).count("1")


def test_mode_short_record_fails(tmp_path):
    record = ModeRecord()
    record.stop = record.edges[-1] + 0.3
    record.write(tmp_path)
    assert_fails(post("mode", tmp_path))


def test_mode_schedule_one_edge_short_fails(tmp_path):
    record = ModeRecord()
    record.write(tmp_path, [VDD, VDDL] + record.edges[:-1])
    assert_fails(post("mode", tmp_path))


def test_mode_schedule_edges_out_of_order_fails(tmp_path):
    record = ModeRecord()
    edges = list(record.edges)
    edges[20], edges[21] = edges[21], edges[20]
    record.write(tmp_path, [VDD, VDDL] + edges)
    assert_fails(post("mode", tmp_path))


def test_mode_missing_record_fails(tmp_path):
    ModeRecord().write(tmp_path)
    (tmp_path / "mode.txt").unlink()
    assert_fails(post("mode", tmp_path))
