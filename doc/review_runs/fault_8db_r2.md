# 8 dB bit with its shunt arm doubled

The first planted fault of the DSA core doubles R2, the shunt arm of the 8 dB bit's T (`tpad_8db`), at the point where `telstep.bitcells` takes it from the T-network equations. The netlist, the drawn cell and every extraction follow from that one change (`tests/faults/tpad_8db_r2_doubled.patch`). R2 is drawn at half its width (2 um instead of 4 um, l = 0.605 um), while R1 and the compensation cmim stay as sized.

## Hand calculation at 14 GHz

The series switch is 64 um wide, and the switch fit gives Ron = 9.844 ohm at tt. With that Ron the equations give R1 = 25.76 ohm and R2 = 56.62 ohm. In the attenuating state the signal crosses a T whose series arms are a = R1 + Ron = 35.61 ohm, and in the reference state it crosses 2 Ron in series, both between 50 ohm ports:

    |S21| attenuating = 2 Z0 R2 / ((a + Z0) (a + Z0 + 2 R2))
    |S21| reference   = Z0 / (Z0 + Ron)

The reference path loses 1.561 dB whichever R2 is fitted. Doubling R2 lowers the bit's loss by 20 log10 (2 (a + Z0 + 2 R2) / (a + Z0 + 4 R2)).

| shunt arm | attenuating path (dB) | 8 dB bit (dB) |
|---|---|---|
| R2 = 56.62 ohm | 9.561 | 8.000 |
| 2 x R2 = 113.25 ohm | 7.456 | 5.895 |

The faulty bit reads 2.105 dB short. Of the 63 codes that the RMS amplitude error row averages, 32 hold the 8 dB bit, so in a chain that is otherwise exact the fault gives 2.105 x sqrt(32/63) = 1.501 dB of RMS amplitude error. The RMS error is a norm over the codes, so by this figure a chain that passes the 0.5 dB row when clean reads at least 1.0 dB with the fault.

## Simulation

We ran `tpad_8db` in ngspice-45 as `python3 -m telstep.netlist` renders it in a clean copy of the repository and in a copy with the patch applied. Each deck loads the kit models of tt as `telstep.ngspice` does and runs `sp` at 14 GHz between 50 ohm ports on one thread. An ideal resistor of Ron sits between each port and the cell in place of the on series switch. The decks and logs of that run (2026-12-20, on copies of the working tree before c088a2b) are in `runs/fault_8db_r2/clean/tt` and `runs/fault_8db_r2/planted/tt`, which are not committed, and `tests/test_fault_8db.py` repeats the run in every CI run (last at 14ab144). The bit's attenuation below is the path's loss less the reference path's 1.561 dB.

| shunt arm | R2 drawn (um) | R2 by the kit model (ohm) | attenuating path (dB) | 8 dB bit (dB) |
|---|---|---|---|---|
| R2 | 4 x 0.605 | 56.71 | 9.558 | 7.997 |
| 2 x R2 | 2 x 0.605 | 113.18 | 7.460 | 5.899 |

The bit's loss falls by 2.099 dB, 0.3 % below the hand figure, and the fault alone gives 1.496 dB of RMS amplitude error. The rppd heads, the resistors' capacitance and the cmim across the series arms move each figure by less than 0.01 dB at 14 GHz. `tests/test_fault_8db.py` renders both copies, checks that only the netlist of `tpad_8db` changes and that R2 doubles within 1 %, and repeats the simulation against the hand figure with a tolerance of 10 %.

## Building the fault

The narrower R2 narrows the cell, so the core's floor plan moves and the inductor cells' leads follow it. Their own extractions change with them (the leads' capacitance moved by up to 0.1 fF in a trial build). The stitched core reads `tpad_8db` from the per-cell extractions. A sign-off copy with the patch therefore remakes the netlists, the layouts, the per-cell extractions, the inductors' own extractions and the stitched core:

    make netlists layouts extract inductors stitched
