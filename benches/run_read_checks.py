#!/usr/bin/env python3
"""The two read checks that run outside CI, side by side, one core each.

- The read bench at ss, 0 C in slow mode at the 0.8 V stretch point, checkerboard and solid
  words: its least split at sense enable, at least 0 mV, and with the CI run's SA offset at
  0.8 V the read rule on the solid words.
- The SA kickback bench at tt, 1.2 V: the drop of the read bit line that should stay high
  while the sense amplifier decides, at most 200 mV.

Each is a `signoff sim` of the macro's configuration, of a bench that no row takes (`read_0v8`
runs the read deck), so that signoff judges no row at these points. The command prints the figures that
signoff printed for each run, with the bound beside them, and exits non-zero when a run fails,
a figure is missing or can't be read, or a figure is outside its bound.
"""
import math
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"
OUT = ROOT / "build" / "read_checks"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    bench: str
    corner: str
    at: tuple[str, ...]
    figure: str
    unit: str
    least: float | None = None
    most: float | None = None

    def command(self) -> list[str]:
        at = [argument for point in self.at for argument in ("--at", point)]
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
                "-j", "1", *at, "--out", str(OUT / self.name)]

    def bound(self) -> str:
        if self.least is not None:
            return f"at least {self.least:g} {self.unit}"
        return f"at most {self.most:g} {self.unit}"

    def holds(self, value: float) -> bool:
        return ((self.least is None or value >= self.least)
                and (self.most is None or value <= self.most))


CHECKS = (
    Check("split_0v8_solid", "read_0v8", "ss", ("speed=0", "vdd=0.8", "temp=0"), "split_min_mv", "mV",
          least=0),
    Check("sa_kickback", "sa_kick", "tt", ("vdd=1.2",), "kick_mv", "mV", most=200),
)

# signoff sim prints one line a run: "BENCH CORNER POINT: name=value, name=value, ..."
FIGURE = re.compile(r"([a-z_0-9]+)=([^,\s]+)")


def figures(output: str, bench: str) -> dict[str, str]:
    """The figures of the one run of this bench in signoff sim's output."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} result lines for bench {bench}, one expected")
    return dict(FIGURE.findall(lines[0].split(": ", 1)[1]))


def value_of(found: dict[str, str], check: Check) -> float:
    if check.figure not in found:
        raise CheckError(f"no {check.figure} in signoff's result line")
    try:
        value = float(found[check.figure])
    except ValueError:
        raise CheckError(f"{check.figure} is not a number: {found[check.figure]}") from None
    if not math.isfinite(value):
        raise CheckError(f"{check.figure} is {found[check.figure]}")
    return value


def verdict(check: Check, status: int, output: str) -> tuple[bool, str]:
    try:
        if status != 0:
            raise CheckError(f"signoff sim exited {status}, see {(OUT / (check.name + '.log')).relative_to(ROOT)}")
        found = figures(output, check.bench)
        value = value_of(found, check)
    except CheckError as error:
        return False, f"{check.name:16s} FAIL  {error}"
    passed = check.holds(value)
    others = ", ".join(f"{name} {text}" for name, text in found.items() if name != check.figure)
    return passed, (f"{check.name:16s} {'PASS' if passed else 'FAIL'}  {check.figure} {value:g} "
                    f"({check.bound()})  [{others}]")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    runs = []
    for check in CHECKS:
        log = open(OUT / f"{check.name}.log", "w")
        process = subprocess.Popen(check.command(), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        runs.append((check, process, log))

    def stop(number, _frame):
        for _check, process, _log in runs:
            process.terminate()
        sys.exit(128 + number)

    for number in (signal.SIGINT, signal.SIGTERM):
        signal.signal(number, stop)
    print(f"read checks: {', '.join(check.name for check in CHECKS)}, logs in "
          f"{OUT.relative_to(ROOT)}", flush=True)
    results = []
    for check, process, log in runs:
        status = process.wait()
        log.close()
        results.append(verdict(check, status, (OUT / f"{check.name}.log").read_text(errors="replace")))
    for _passed, line in results:
        print(line)
    passed = all(ok for ok, _line in results)
    print(f"read checks {'PASS' if passed else 'FAIL'}: {sum(ok for ok, _ in results)} of {len(results)}, "
          f"wall {(time.monotonic() - started) / 60:.1f} min", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
