# Multi-modulus divider

## Design

The divider (`spice/mmd.spice`) is a chain of four 2/3 cells that divides by N = 16 + p, where p = p3 p2 p1 p0 (16 to 31). The first cell (`div23_cml`) is CML and runs from the CML buffer's output (`clkp`, `clkn`). Its output goes through `cml2cmos` to three TSPC cells (`div23_tspc`). Each cell has an output flop, a mod flop and a delayed mod flop:

- output flop, on the rising clock: fo+ = not(fo or (q and p)), so fo divides by 2 and is held low for one more input period when a swallow is requested,
- mod flop, on the falling clock: mo+ = modin and fo, high for exactly one input period of the cell in each division cycle,
- delayed mod flop, on the rising clock: q+ = mo, which requests the swallow at the next rising edge.

The last cell has modin tied high. The first cell has no mod output. Its swallow flop samples fo and (mo1 and p0) on the same edge as its output flop, and mo1 comes from the second cell's mod flop. Because that flop is clocked by the falling edge of the first cell's output, mo1 has two input periods (434 ps at 4.6 GHz) to reach the CML cell, not one.

fdiv is the last cell's output buffered by a kit buffer. Its rising edge comes after every swallow decision of the cycle, and all p inputs are used in the last ten or so input periods before it, so a word loaded by the retiming flops on an fdiv edge sets the length of the cycle that ends at the next fdiv edge. The word may change anywhere in the first six input periods after an fdiv edge.

### Ports

| cell | ports | notes |
|---|---|---|
| div23_cml | vdd vss clkp clkn mo p ib outp outn | clk AC-coupled to 2/3 vdd, ib 50 µA into the cell's own diode, mo and p at CMOS levels |
| cml2cmos | vdd vss inp inn outp outn | CML in, rail-to-rail outp and outn (outp follows inp) |
| div23_tspc | vdd vss clk clkb p modin out outb modout | clkb and outb are the complements of clk and out |
| retime_dff | vdd vss d clk q | static master-slave flop, q changes on the rising clk edge |
| mmd | vdd vss clkp clkn p0 p1 p2 p3 fdiv ib | N = 16 + p |

cml2cmos is also the output buffer from the output CML buffer to the duty-cycle corrector. Its input pairs take a CML common mode of 0.9 to 1.1 V directly, and each output has its own mirror-loaded pair and inverters, so outp and outn have equal delay.

### CML cell

Each latch has a 330 µA tail mirrored from ib (8 units of 50 µA) and 1.1 kΩ rppd loads. The clock is AC-coupled (150 fF) and biased at 2/3 vdd through 5 kΩ, because the CML buffer's common mode near 1 V leaves the clock pair in triode. The swallow forces the output flop's master low with a separate pair of twice the latch current. The AND with mo and p is a pair of series NMOS switches under the fo side of the swallow flop's master, so only that side is disabled and the master then samples 0.

Junction areas are left to the kit models (as and ad at 0). Wire loads are cap_cmim of 1 to 3 fF on each output and clock net.
