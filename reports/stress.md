# pMOS stress and shift, and the derate under both stress conditions

Generator: udagecheck/stress_report.py. Run: 2026-12-20 20:11 UTC, commit 1a5b76a64cdd+changes, 'make stress-report'.
Profile automotive_125C_10y (sha256 98770f11015eeb43): every input high with probability 0.5, period 1000 s, 10 years at 125 °C.

P(gate low) is the brief's figure; the duty under gate_low equals it. Under gate_low_channel_high a pMOS is stressed while its gate is low and its channel is at 1; a channel left undriven (Z) or at X counts as stressed. dVth: end of the last stress phase (the aged netlist's value) / end of the last recovery phase, mV.

| cell | pMOS | fingers | gate | source→drain | P(gate low) | duty gate_low | duty gate_low_channel_high | dVth gate_low | dVth gate_low_channel_high |
|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | X1 | 12 | A | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nor3_4 | X0 | 4 | A | VPWR→a_27_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nor3_4 | X1 | 4 | C | a_449_297→Y | 0.5000 | 0.5000 | 0.1250 | 44.13 / 34.12 | 36.83 / 26.82 |
| nor3_4 | X2 | 4 | B | a_27_297→a_449_297 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| nand2_1 | X0 | 1 | A | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nand2_1 | X3 | 1 | B | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X0 | 1 | A | VPWR→a_27_47 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X2 | 1 | a_27_47 | VPWR→X | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |

## Study: the derate under each condition (design review R5)

The library's aged corner (tt_100C_1v80_aged) is built under gate_low; tt_100C_1v80_aged_channel holds the same cells aged under gate_low_channel_high, on the same grids. Derate = the largest aged/fresh over the entries of cell_rise and cell_fall whose fresh delay is at least 20 ps, with the output edge, input transition and load that carry it.

| cell | arc | sense | derate, gate_low | derate, gate_low_channel_high |
|---|---|---|---|---|
| clkinv_8 | A→Y | negative_unate | 1.3496 (rise, 1.5 ns, 0.0005 pF) | 1.3496 (rise, 1.5 ns, 0.0005 pF) |
| nor3_4 | A→Y | negative_unate | 1.1479 (rise, 1.5 ns, 0.0005 pF) | 1.1462 (rise, 1.5 ns, 0.0005 pF) |
| nor3_4 | B→Y | negative_unate | 1.1134 (rise, 0.650743 ns, 0.0005 pF) | 1.1081 (rise, 0.650743 ns, 0.0005 pF) |
| nor3_4 | C→Y | negative_unate | 1.0961 (rise, 1.5 ns, 0.0005 pF) | 1.0808 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | A→Y | negative_unate | 1.1681 (rise, 1.5 ns, 0.0005 pF) | 1.1681 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | B→Y | negative_unate | 1.1405 (rise, 1.5 ns, 0.0005 pF) | 1.1405 (rise, 1.5 ns, 0.0005 pF) |
| buf_1 | A→X | positive_unate | 1.1120 (fall, 1.5 ns, 0.0005 pF) | 1.1120 (fall, 1.5 ns, 0.0005 pF) |
