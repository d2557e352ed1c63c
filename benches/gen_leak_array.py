#!/usr/bin/env python3
"""Write benches/leak_array.sp: leakage of the extracted sram_array alone, every cell holding a checkerboard."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sramchar.march import BITS, WORDS, checkerboard  # noqa: E402

# Magic flattens the array and joins the instance path with "_", so Q of Xr3c5 is the net xr3c5_q.
NODE = "xarray.xr{row}c{column}_{net}"


def node(row: int, column: int, net: str) -> str:
    return NODE.format(row=row, column=column, net=net)


def deck() -> str:
    lines = [
        "sram_array leakage on the extracted array: bit lines held at VDD, word lines low, checkerboard",
        "* written by benches/gen_leak_array.py, do not edit",
        "",
        ".option method=gear reltol=1e-4",
        "",
        "VDD vdd_array 0 {vdd}",
        "Vword word_off 0 0",
        "",
        "* BIT LINES PRECHARGED TO VDD, WORD LINES LOW",
        "Xarray",
    ]
    ports = ["vdd_array"] * (4 * BITS) + ["word_off"] * (2 * WORDS) + ["vdd_array", "0", "sram_array"]
    for start in range(0, len(ports), 16):
        lines.append("+ " + " ".join(ports[start:start + 16]))

    lines += ["", "* CHECKERBOARD"]
    for row in range(WORDS):
        word = checkerboard(row)
        for column in range(BITS):
            bit = (word >> column) & 1
            lines.append(
                f".ic v({node(row, column, 'q')})={{{bit}*vdd}} v({node(row, column, 'qb')})={{{1 - bit}*vdd}}"
            )

    lines += [
        "",
        ".csparam vdd={vdd}",
        ".tran 100p 20n",
        "",
        ".control",
        "run",
        "meas tran ileak avg i(VDD) from=15n to=20n",
        "let held = 0",
    ]
    # A cell holds when Q - QB keeps the sign it was set to and at least 0.9 VDD of swing.
    for row in range(WORDS):
        word = checkerboard(row)
        for column in range(BITS):
            sign = 1 if (word >> column) & 1 else -1
            q, qb = node(row, column, "q"), node(row, column, "qb")
            lines.append(f"let split = {sign}*(v({q}) - v({qb}))")
            lines.append("if split[length(split)-1] >= 0.9*vdd\n  let held = held + 1\nend")
    lines += [
        f"if held = {WORDS * BITS}",
        f"  let bit_na = -1e9*ileak/{WORDS * BITS}",
        '  echo "i_bit_na = $&bit_na"',
        "else",
        f'  echo "leak_array: only $&held of {WORDS * BITS} cells held their state"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("leak_array.sp")
    target.write_text(deck())
