# pMOS stress and shift, and the derate under both stress conditions

Generator: udagecheck/stress_report.py. Run: 2026-12-21 06:09 UTC, commit 9b61c6e8341c, 'make stress-report'.
Profile automotive_125C_10y (sha256 986b57d7b78bf72b): every input high with probability 0.5, period 1000 s, 10 years at 125 °C.

P(gate low) is the stress probability of each pMOS; the duty under gate_low equals it. Under gate_low_channel_high a pMOS is stressed while its gate is low and its channel is at 1; a channel left undriven (Z) or at X counts as stressed. dVth: end of the last stress phase (the aged netlist's value) / end of the last recovery phase, mV.

| cell | pMOS | fingers | gate | source→drain | P(gate low) | duty gate_low | duty gate_low_channel_high | dVth gate_low | dVth gate_low_channel_high |
|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | X0 | 4 | A | VPWR→a_27_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nor3_4 | X1 | 4 | C | a_449_297→Y | 0.5000 | 0.5000 | 0.1250 | 44.13 / 34.12 | 36.83 / 26.82 |
| nor3_4 | X2 | 4 | B | a_27_297→a_449_297 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X0 | 2 | A2 | VPWR→a_109_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| a22oi_2 | X4 | 2 | B1 | a_109_297→Y | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X8 | 2 | B2 | a_109_297→Y | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X11 | 2 | A1 | VPWR→a_109_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X0 | 1 | S | VPWR→a_27_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X2 | 1 | A1 | a_204_297→Y | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| mux2i_1 | X4 | 1 | A0 | a_27_297→Y | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| mux2i_1 | X5 | 1 | a_283_205 | VPWR→a_204_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X6 | 1 | S | VPWR→a_283_205 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X0 | 1 | A | VPWR→a_377_297 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X1 | 1 | B | VPWR→a_47_47 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X6 | 1 | A | VPWR→a_47_47 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X7 | 1 | a_47_47 | VPWR→Y | 0.2500 | 0.2500 | 0.2500 | 40.23 / 30.22 | 40.23 / 30.22 |
| xnor2_1 | X8 | 1 | B | a_377_297→Y | 0.5000 | 0.5000 | 0.2500 | 44.13 / 34.12 | 40.23 / 30.22 |
| fa_1 | X2 | 1 | A | VPWR→a_738_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X4 | 1 | CIN | VPWR→a_738_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X5 | 1 | B | VPWR→a_382_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X7 | 1 | A | VPWR→a_382_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X9 | 1 | CIN | a_382_413→a_76_199 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X13 | 1 | B | a_208_413→a_76_199 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X14 | 1 | A | VPWR→a_208_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X15 | 1 | B | VPWR→a_738_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X19 | 1 | B | a_1163_413→a_1091_413 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X20 | 1 | A | VPWR→a_1163_413 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X23 | 1 | a_995_47 | VPWR→SUM | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X24 | 1 | a_76_199 | a_738_413→a_995_47 | 0.5000 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X25 | 1 | a_76_199 | VPWR→COUT | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X26 | 1 | CIN | a_995_47→a_1091_413 | 0.5000 | 0.5000 | 0.2500 | 44.13 / 34.12 | 40.23 / 30.22 |
| clkinv_8 | X1 | 12 | A | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nand2_1 | X0 | 1 | A | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nand2_1 | X3 | 1 | B | VPWR→Y | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X0 | 1 | A | VPWR→a_27_47 | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X2 | 1 | a_27_47 | VPWR→X | 0.5000 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |

## Study: the derate under each condition (design review R5)

The library's aged corner (tt_100C_1v80_aged) is built under gate_low; tt_100C_1v80_aged_channel holds the same cells aged under gate_low_channel_high, on the same grids. Derate = the largest aged/fresh over the entries of cell_rise and cell_fall whose fresh delay is at least 20 ps, with the output edge, input transition and load that carry it.

| cell | arc | sense | derate, gate_low | derate, gate_low_channel_high |
|---|---|---|---|---|
| nor3_4 | A→Y | negative_unate | 1.1479 (rise, 1.5 ns, 0.0005 pF) | 1.1462 (rise, 1.5 ns, 0.0005 pF) |
| nor3_4 | B→Y | negative_unate | 1.1134 (rise, 0.650743 ns, 0.0005 pF) | 1.1081 (rise, 0.650743 ns, 0.0005 pF) |
| nor3_4 | C→Y | negative_unate | 1.0961 (rise, 1.5 ns, 0.0005 pF) | 1.0808 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | A1→Y | negative_unate | 1.1399 (rise, 1.5 ns, 0.0005 pF) | 1.1395 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | A2→Y | negative_unate | 1.1265 (rise, 1.5 ns, 0.0005 pF) | 1.1261 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | B1→Y | negative_unate | 1.1115 (rise, 1.5 ns, 0.0005 pF) | 1.1073 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | B2→Y | negative_unate | 1.1010 (rise, 1.5 ns, 0.0005 pF) | 1.0972 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | A0→Y | negative_unate | 1.1103 (rise, 1.5 ns, 0.0005 pF) | 1.1062 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | A1→Y | negative_unate | 1.1103 (rise, 1.5 ns, 0.0005 pF) | 1.1061 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | S→Y | negative_unate | 1.1336 (rise, 1.5 ns, 0.0005 pF) | 1.1333 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | S→Y | positive_unate | 1.1021 (fall, 1.5 ns, 0.0005 pF) | 1.1021 (fall, 1.5 ns, 0.0005 pF) |
| xnor2_1 | A→Y | negative_unate | 1.1256 (rise, 1.5 ns, 0.0005 pF) | 1.1249 (rise, 1.5 ns, 0.0005 pF) |
| xnor2_1 | A→Y | positive_unate | 1.1061 (fall, 1.5 ns, 0.0005 pF) | 1.1061 (fall, 1.5 ns, 0.0005 pF) |
| xnor2_1 | B→Y | negative_unate | 1.1058 (rise, 1.5 ns, 0.0005 pF) | 1.0966 (rise, 1.5 ns, 0.0005 pF) |
| xnor2_1 | B→Y | positive_unate | 1.1124 (fall, 1.5 ns, 0.0005 pF) | 1.1127 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→COUT | positive_unate | 1.0744 (fall, 1.5 ns, 0.0005 pF) | 1.0740 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | B→COUT | positive_unate | 1.0590 (fall, 1.5 ns, 0.0005 pF) | 1.0567 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | CIN→COUT | positive_unate | 1.0609 (fall, 1.5 ns, 0.0005 pF) | 1.0585 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→SUM | positive_unate | 1.0832 (fall, 1.5 ns, 0.0005 pF) | 1.0816 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→SUM | negative_unate | 1.0711 (rise, 1.5 ns, 0.0005 pF) | 1.0707 (rise, 1.5 ns, 0.0005 pF) |
| fa_1 | B→SUM | positive_unate | 1.0680 (fall, 1.5 ns, 0.0005 pF) | 1.0649 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | B→SUM | negative_unate | 1.0582 (rise, 1.5 ns, 0.0005 pF) | 1.0563 (rise, 1.5 ns, 0.0005 pF) |
| fa_1 | CIN→SUM | positive_unate | 1.0571 (fall, 1.5 ns, 0.00131168 pF) | 1.0524 (fall, 0.01 ns, 0.00131168 pF) |
| fa_1 | CIN→SUM | negative_unate | 1.0585 (rise, 1.5 ns, 0.0005 pF) | 1.0566 (rise, 1.5 ns, 0.0005 pF) |
| clkinv_8 | A→Y | negative_unate | 1.3496 (rise, 1.5 ns, 0.0005 pF) | 1.3496 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | A→Y | negative_unate | 1.1681 (rise, 1.5 ns, 0.0005 pF) | 1.1681 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | B→Y | negative_unate | 1.1405 (rise, 1.5 ns, 0.0005 pF) | 1.1405 (rise, 1.5 ns, 0.0005 pF) |
| buf_1 | A→X | positive_unate | 1.1120 (fall, 1.5 ns, 0.0005 pF) | 1.1120 (fall, 1.5 ns, 0.0005 pF) |
