#!/usr/bin/env python3
import math
import os
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_decks  # noqa: E402
from sramchar.march import BITS, march  # noqa: E402

CONFIG = "signoff/sram16x16.toml"
BENCH = "pattern"
POST_OUTPUT = "post.log"
OUT = ROOT / "build" / "march"
REPORT_SECONDS = 30
POLL_SECONDS = 2
BITS_READ = BITS * sum(not access.write for access in march())


@dataclass(frozen=True)
class March:
    name: str
    label: str
    corner: str
    speed: int
    vdd: float
    reference_cpu_s: float  # CPU time of this march in the run that the README names

    def arguments(self) -> list[str]:
        return ["--corner", self.corner, "--samples", "0", "-j", "1",
                "--at", f"speed={self.speed}", "--at", f"vdd={self.vdd}"]


# The locked march rows take tt, ss and ff in CI. This target runs the typical corner and the two
# crossed-rail corners, sf (VDD 1.08 V under VDDL 1.32 V, 0 C) and fs (VDD 1.32 V over VDDL
# 1.08 V, 85 C), whose marches exercise both directions of level shifting. Fast mode runs at the
# corner's VDD, slow mode at 0.9 V and at the 0.8 V stretch point.
MARCHES = (
    March("fast_tt", "fast mode, tt, 1.2 V", "tt", 1, 1.2, 1566),
    March("slow_0v9_tt", "slow mode, tt, 0.9 V", "tt", 0, 0.9, 2334),
    March("slow_0v8_tt", "slow mode, tt, 0.8 V", "tt", 0, 0.8, 2345),
    March("fast_sf", "fast mode, sf, 1.08 V", "sf", 1, 1.08, 1694),
    March("slow_0v9_sf", "slow mode, sf, 0.9 V", "sf", 0, 0.9, 2755),
    March("slow_0v8_sf", "slow mode, sf, 0.8 V", "sf", 0, 0.8, 2620),
    March("fast_fs", "fast mode, fs, 1.32 V", "fs", 1, 1.32, 1400),
    March("slow_0v9_fs", "slow mode, fs, 0.9 V", "fs", 0, 0.9, 2141),
    March("slow_0v8_fs", "slow mode, fs, 0.8 V", "fs", 0, 0.8, 2125),
)


class MarchError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    bits_ok: int
    split_min_mv: float


def length_ns(speed: int) -> float:
    """Simulated length of the march deck, its tstop."""
    accesses = march()
    reads = sum(not access.write for access in accesses)
    writes = len(accesses) - reads
    if speed:
        read_counts = write_counts = gen_decks.FAST_COUNTS
    else:
        read_counts, write_counts = gen_decks.SLOW_READ_COUNTS, gen_decks.SLOW_WRITE_COUNTS
    return gen_decks.FIRST_EDGE + reads * read_counts + writes * write_counts + 2


# FIGURES OF THE POST-STEP
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def parse_figures(text: str) -> Result:
    """bits_ok and split_min_mv from what sramchar.macro_post printed for one march."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures and figures[name] != value:
            raise MarchError(f"{name} printed twice, as {figures[name]} and {value}")
        figures[name] = value

    missing = [name for name in ("bits_ok", "split_min_mv") if name not in figures]
    if missing:
        raise MarchError("no " + " and no ".join(missing) + " in the post-step's output")
    if not re.fullmatch(r"\d+", figures["bits_ok"]):
        raise MarchError(f"bits_ok is not a count: {figures['bits_ok']}")
    bits_ok = int(figures["bits_ok"])
    if bits_ok > BITS_READ:
        raise MarchError(f"bits_ok {bits_ok} is over the {BITS_READ} bits a march reads")
    try:
        split_min_mv = float(figures["split_min_mv"])
    except ValueError:
        raise MarchError(f"split_min_mv is not a number: {figures['split_min_mv']}") from None
    if not math.isfinite(split_min_mv):
        raise MarchError(f"split_min_mv is {figures['split_min_mv']}")
    return Result(bits_ok, split_min_mv)


def result_line(label: str, result: Result, cpu_s: float) -> str:
    verdict = "PASS" if result.bits_ok == BITS_READ else "FAIL"
    return (f"{label:22s} {verdict}  bits {result.bits_ok} of {BITS_READ}  "
            f"least split {result.split_min_mv:.1f} mV  CPU {cpu_s:.0f} s")


def failure_line(label: str, reason: str, cpu_s: float) -> str:
    return f"{label:22s} FAIL  {reason}  CPU {cpu_s:.0f} s"


def summary(outcomes, cpu_s: float, wall_s: float) -> tuple[bool, str]:
    passed = sum(outcome[0] for outcome in outcomes)
    results = [result for _passed, _line, result in outcomes if result]
    bits = sum(result.bits_ok for result in results)
    least = f"least split {min(r.split_min_mv for r in results):.1f} mV" if results else "no split"
    verdict = passed == len(outcomes)
    return verdict, (f"march {'PASS' if verdict else 'FAIL'}: {passed} of {len(outcomes)} marches pass, "
                     f"bits {bits} of {BITS_READ * len(outcomes)}, {least}, CPU {cpu_s:.0f} s, "
                     f"wall {wall_s / 60:.1f} min")


# RUN FOLDERS AND PROCESSES
def run_folder(out: Path) -> Path | None:
    folders = sorted(path.parent for path in (out / "spec" / BENCH).glob("*/run.sp"))
    if len(folders) > 1:
        raise MarchError(f"{len(folders)} run folders under {out}, one expected")
    return folders[0] if folders else None


def read_result(out: Path) -> Result:
    folder = run_folder(out)
    if folder is None:
        raise MarchError(f"no run folder under {out}")
    output = folder / POST_OUTPUT
    if not output.is_file():
        raise MarchError(f"no post-step output in {folder}")
    return parse_figures(output.read_text(errors="replace"))


def simulator_cpu_s(folder: Path) -> float | None:
    """CPU time of the ngspice process that runs this folder's deck, None if there is none."""
    deck = str(folder / "run.sp").encode()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
            if deck not in command or not command[0].endswith(b"ngspice"):
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    return None


class Run:
    def __init__(self, spec: March):
        self.spec = spec
        self.out = OUT / spec.name
        self.log = OUT / f"{spec.name}.log"
        self.length_ns = length_ns(spec.speed)
        self.cpu_s = 0.0
        self.simulated = False
        self.status = None
        self.process = None

    def start(self):
        command = ["signoff", "sim", CONFIG, BENCH, *self.spec.arguments(), "--out", str(self.out)]
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)

    def poll(self):
        if self.status is not None or self.process is None:
            return
        pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
        if pid:
            self.status = os.waitstatus_to_exitcode(status)
            self.cpu_s = usage.ru_utime + usage.ru_stime

    def progress(self) -> str:
        if self.status is not None:
            return f"{self.spec.label:22s} finished"
        if self.process is None:
            return f"{self.spec.label:22s} waiting for a core"
        folder = run_folder(self.out)
        cpu = simulator_cpu_s(folder) if folder else None
        if cpu is None:
            state = "post-step" if self.simulated else "netlisting and extraction"
            return f"{self.spec.label:22s} {state}"
        self.simulated = True
        fraction = min(cpu / self.spec.reference_cpu_s, 0.99)
        return (f"{self.spec.label:22s} simulating  ngspice CPU {cpu:5.0f} s  "
                f"about {fraction * self.length_ns:3.0f} of {self.length_ns:.0f} ns")

    def outcome(self) -> tuple[bool, str, Result | None]:
        exited = f"signoff sim exited {self.status}, see {self.log.relative_to(ROOT)}"
        try:
            result = read_result(self.out)
        except MarchError as error:
            reason = str(error) if self.status == 0 else f"{exited}; {error}"
            return False, failure_line(self.spec.label, reason, self.cpu_s), None
        if self.status != 0:
            return False, failure_line(self.spec.label, exited, self.cpu_s), result
        return result.bits_ok == BITS_READ, result_line(self.spec.label, result, self.cpu_s), result


def clock(seconds: float) -> str:
    return f"{int(seconds) // 60:3d}:{int(seconds) % 60:02d}"


def stop(runs, signal_number):
    # signoff sim ends its ngspice runs when it is terminated
    running = [run for run in runs if run.process is not None and run.status is None]
    for run in running:
        run.process.terminate()
    for run in running:
        run.process.wait()
    sys.exit(128 + signal_number)


def cores() -> int:
    """Cores that this process may run on: one march a core, each ngspice run on one thread."""
    return len(os.sched_getaffinity(0))


def main(names: list[str]) -> int:
    unknown = set(names) - {spec.name for spec in MARCHES}
    if unknown:
        sys.exit(f"unknown march {', '.join(sorted(unknown))}: choose from {', '.join(s.name for s in MARCHES)}")
    OUT.mkdir(parents=True, exist_ok=True)
    runs = [Run(spec) for spec in MARCHES if not names or spec.name in names]
    for number in (signal.SIGINT, signal.SIGTERM):
        signal.signal(number, lambda number, _frame: stop(runs, number))
    start = time.monotonic()
    slots = cores()
    print(f"march: {', '.join(run.spec.name for run in runs)}, {BITS_READ} bits each, at most {slots} "
          f"at a time, progress every {REPORT_SECONDS} s, logs in {OUT.relative_to(ROOT)}", flush=True)
    # The longest marches start first, so that the last to start is a short one.
    waiting = sorted(runs, key=lambda run: -run.spec.reference_cpu_s)

    # PROGRESS
    next_report = start + REPORT_SECONDS
    while waiting or any(run.status is None for run in runs):
        while waiting and sum(run.process is not None and run.status is None for run in runs) < slots:
            waiting.pop(0).start()
        time.sleep(POLL_SECONDS)
        for run in runs:
            run.poll()
        if time.monotonic() >= next_report:
            next_report += REPORT_SECONDS
            for run in runs:
                try:
                    line = run.progress()
                except MarchError as error:
                    line = f"{run.spec.label:22s} {error}"
                print(f"{clock(time.monotonic() - start)}  {line}", flush=True)

    # VERDICT
    outcomes = [run.outcome() for run in runs]
    for _passed, line, _result in outcomes:
        print(line)
    passed, line = summary(outcomes, sum(run.cpu_s for run in runs), time.monotonic() - start)
    print(line, flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
