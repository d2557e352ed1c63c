# Design failures

Short notes on each failure met on the whole macro, with its cause and fix. Failures of the bit
cell and of the sense amplifier are kept with those blocks' notes.

## First write lost at ss, 0 C, slow mode

- Seen: the read bench at ss, 0 C, VDD 0.9 V, VDDL 1.08 V read word 5 as 0x0000 where 0x5555
  had been written. Word 10, written next, read back right.
- Cause: the bench moves D to the next word 0.15 ns after the accepting TCLK rise, the stated
  pin hold. The data capture clock came straight from its clock gate into 16 flops and arrived
  late enough at that corner that the flops took the new D. Only the first write was hit
  because no later write in that bench is followed by a change of D. The slow Liberty
  (1.08 V, 125 C) did not show it, since at 1.08 V the cold corner is the slower one for this
  path.
- Fix: a `sg13g2_buf_4` after the data clock gate, as the address clock already had. The same
  run then read both words and gave 8.30 ns access (`signoff sim signoff/sram16x16.toml read
  --corner ss --samples 0 --at speed=0 --at vdd=0.9 --at temp=0`). STA hold slack at the slow
  Liberty went from 0.029 to 0.105 ns.

## Supply current over the limit

- Seen: the power bench at tt gave 0.658 mA (0.181 mA from VDD, 0.477 mA from VDDL) against
  0.5 mA (`signoff sim signoff/sram16x16.toml power --corner tt --samples 0`).
- Cause: the first-cut sequencer has 18 flops and a `sg13g2_buf_8` on its chain clock, where
  the budget assumed five Johnson flops. The chain clock is open for about half of the power
  pattern.
- Fix: the sequencer was rebuilt with six flops and a `sg13g2_buf_2` on its chain clock, the
  controls taken as windows between Johnson taps, and the reset synchroniser moved to the
  address clock. The same bench then gave 0.482 mA (0.181 mA from VDD, 0.301 mA from VDDL).
  The margin is small, and the next saving is on VDD, where every read discharges one read
  bit line of each column fully.
