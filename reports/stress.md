# Transistor stress and shift, and the derate under both stress conditions

Generator: udagecheck/reports/stress.py. Run: 2026-12-21 17:04 UTC, commit 023458d9f400, 'make stress-report'.
Profile automotive_125C_10y (sha256 8c13969ad3f6a99e): every input high with probability 0.5, period 1000 s, 10 years at 125 °C. NBTI: every pMOS. PBTI: every nMOS, by the profile's [pbti.trapping], [pbti.interface] and [pbti.oxide] tables.

## pMOS (NBTI)

P(gate low) is the stress probability of each pMOS, and the duty under gate_low equals it. Under gate_low_channel_high a pMOS is stressed while its gate is low and its channel is at 1. A channel left undriven (Z) or at X counts as stressed. dVth is given at the end of the last stress phase (the aged netlist's value) and at the end of the last recovery phase, in mV.

| cell | pMOS | fingers | gate | source→drain | duty gate_low = P(gate low) | duty gate_low_channel_high | dVth gate_low | dVth gate_low_channel_high |
|---|---|---|---|---|---|---|---|---|
| nor3_4 | X0 | 4 | A | VPWR→a_27_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nor3_4 | X1 | 4 | C | a_449_297→Y | 0.5000 | 0.1250 | 44.13 / 34.12 | 36.83 / 26.82 |
| nor3_4 | X2 | 4 | B | a_27_297→a_449_297 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X0 | 2 | A2 | VPWR→a_109_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| a22oi_2 | X4 | 2 | B1 | a_109_297→Y | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X8 | 2 | B2 | a_109_297→Y | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| a22oi_2 | X11 | 2 | A1 | VPWR→a_109_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X0 | 1 | S | VPWR→a_27_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X2 | 1 | A1 | a_204_297→Y | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| mux2i_1 | X4 | 1 | A0 | a_27_297→Y | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| mux2i_1 | X5 | 1 | a_283_205 | VPWR→a_204_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| mux2i_1 | X6 | 1 | S | VPWR→a_283_205 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X0 | 1 | A | VPWR→a_377_297 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X1 | 1 | B | VPWR→a_47_47 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X6 | 1 | A | VPWR→a_47_47 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| xnor2_1 | X7 | 1 | a_47_47 | VPWR→Y | 0.2500 | 0.2500 | 40.23 / 30.22 | 40.23 / 30.22 |
| xnor2_1 | X8 | 1 | B | a_377_297→Y | 0.5000 | 0.2500 | 44.13 / 34.12 | 40.23 / 30.22 |
| fa_1 | X2 | 1 | A | VPWR→a_738_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X4 | 1 | CIN | VPWR→a_738_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X5 | 1 | B | VPWR→a_382_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X7 | 1 | A | VPWR→a_382_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X9 | 1 | CIN | a_382_413→a_76_199 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X13 | 1 | B | a_208_413→a_76_199 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X14 | 1 | A | VPWR→a_208_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X15 | 1 | B | VPWR→a_738_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X19 | 1 | B | a_1163_413→a_1091_413 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X20 | 1 | A | VPWR→a_1163_413 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X23 | 1 | a_995_47 | VPWR→SUM | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X24 | 1 | a_76_199 | a_738_413→a_995_47 | 0.5000 | 0.3750 | 44.13 / 34.12 | 42.44 / 32.43 |
| fa_1 | X25 | 1 | a_76_199 | VPWR→COUT | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| fa_1 | X26 | 1 | CIN | a_995_47→a_1091_413 | 0.5000 | 0.2500 | 44.13 / 34.12 | 40.23 / 30.22 |
| clkinv_8 | X1 | 12 | A | VPWR→Y | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nand2_1 | X0 | 1 | A | VPWR→Y | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| nand2_1 | X3 | 1 | B | VPWR→Y | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X0 | 1 | A | VPWR→a_27_47 | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |
| buf_1 | X2 | 1 | a_27_47 | VPWR→X | 0.5000 | 0.5000 | 44.13 / 34.12 | 44.13 / 34.12 |

## nMOS (PBTI)

An nMOS is stressed while its gate is high, the pMOS's sense turned over, so its duty under gate_low is P(gate high). Under gate_low_channel_high it is stressed while its gate is high and its channel is at 0 (gate_high_channel_low), and a channel at X or Z counts as stressed.

| cell | nMOS | fingers | gate | source→drain | duty gate_low = P(gate high) | duty gate_low_channel_high | dVth gate_low | dVth gate_low_channel_high |
|---|---|---|---|---|---|---|---|---|
| nor3_4 | X3 | 4 | A | VGND→Y | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| nor3_4 | X11 | 4 | B | VGND→Y | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| nor3_4 | X12 | 4 | C | VGND→Y | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| a22oi_2 | X1 | 2 | A1 | a_467_47→Y | 0.5000 | 0.3125 | 5.34 / 3.41 | 5.07 / 3.14 |
| a22oi_2 | X3 | 2 | A2 | VGND→a_467_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| a22oi_2 | X9 | 2 | B2 | VGND→a_27_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| a22oi_2 | X10 | 2 | B1 | a_27_47→Y | 0.5000 | 0.3125 | 5.34 / 3.41 | 5.07 / 3.14 |
| mux2i_1 | X1 | 1 | S | VGND→a_283_205 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| mux2i_1 | X3 | 1 | A1 | a_193_47→Y | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| mux2i_1 | X7 | 1 | a_283_205 | VGND→a_27_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| mux2i_1 | X8 | 1 | S | VGND→a_193_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| mux2i_1 | X9 | 1 | A0 | a_27_47→Y | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| xnor2_1 | X2 | 1 | B | a_129_47→a_47_47 | 0.5000 | 0.2500 | 5.34 / 3.41 | 4.95 / 3.02 |
| xnor2_1 | X3 | 1 | B | VGND→a_285_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| xnor2_1 | X4 | 1 | a_47_47 | a_285_47→Y | 0.7500 | 0.5000 | 5.60 / 3.68 | 5.34 / 3.41 |
| xnor2_1 | X5 | 1 | A | VGND→a_129_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| xnor2_1 | X9 | 1 | A | VGND→a_285_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X0 | 1 | B | a_208_47→a_76_199 | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| fa_1 | X1 | 1 | A | VGND→a_382_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X3 | 1 | CIN | a_995_47→a_1091_47 | 0.5000 | 0.2500 | 5.34 / 3.41 | 4.95 / 3.02 |
| fa_1 | X6 | 1 | B | a_1163_47→a_1091_47 | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| fa_1 | X8 | 1 | a_76_199 | a_738_47→a_995_47 | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| fa_1 | X10 | 1 | a_995_47 | VGND→SUM | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X11 | 1 | A | VGND→a_208_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X12 | 1 | CIN | VGND→a_738_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X16 | 1 | A | VGND→a_1163_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X17 | 1 | B | VGND→a_738_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X18 | 1 | A | VGND→a_738_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X21 | 1 | CIN | a_382_47→a_76_199 | 0.5000 | 0.3750 | 5.34 / 3.41 | 5.17 / 3.24 |
| fa_1 | X22 | 1 | B | VGND→a_382_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| fa_1 | X27 | 1 | a_76_199 | VGND→COUT | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| clkinv_8 | X0 | 8 | A | VGND→Y | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| nand2_1 | X1 | 1 | A | a_113_47→Y | 0.5000 | 0.2500 | 5.34 / 3.41 | 4.95 / 3.02 |
| nand2_1 | X2 | 1 | B | VGND→a_113_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| buf_1 | X1 | 1 | a_27_47 | VGND→X | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |
| buf_1 | X3 | 1 | A | VGND→a_27_47 | 0.5000 | 0.5000 | 5.34 / 3.41 | 5.34 / 3.41 |

## Study: the derate under each condition (design review R5)

The library's aged corner (tt_100C_1v80_aged) is built under gate_low; tt_100C_1v80_aged_channel holds the same cells aged under gate_low_channel_high, on the same grids. Derate = the largest aged/fresh over the entries of cell_rise and cell_fall whose fresh delay is at least 20 ps, with the output edge, input transition and load that carry it.

| cell | arc | sense | derate, gate_low | derate, gate_low_channel_high |
|---|---|---|---|---|
| nor3_4 | A→Y | negative_unate | 1.1443 (rise, 1.07537 ns, 0.0005 pF) | 1.1424 (rise, 1.07537 ns, 0.0005 pF) |
| nor3_4 | B→Y | negative_unate | 1.1114 (rise, 0.650743 ns, 0.0005 pF) | 1.1061 (rise, 0.650743 ns, 0.0005 pF) |
| nor3_4 | C→Y | negative_unate | 1.0847 (rise, 1.5 ns, 0.0005 pF) | 1.0695 (rise, 1.07537 ns, 0.0005 pF) |
| a22oi_2 | A1→Y | negative_unate | 1.1349 (rise, 1.5 ns, 0.0005 pF) | 1.1348 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | A2→Y | negative_unate | 1.1226 (rise, 1.5 ns, 0.0005 pF) | 1.1223 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | B1→Y | negative_unate | 1.1034 (rise, 1.5 ns, 0.0005 pF) | 1.0996 (rise, 1.5 ns, 0.0005 pF) |
| a22oi_2 | B2→Y | negative_unate | 1.0947 (rise, 1.5 ns, 0.0005 pF) | 1.0909 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | A0→Y | negative_unate | 1.1026 (rise, 1.5 ns, 0.0005 pF) | 1.0987 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | A1→Y | negative_unate | 1.1026 (rise, 1.5 ns, 0.0005 pF) | 1.0986 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | S→Y | negative_unate | 1.1278 (rise, 1.5 ns, 0.0005 pF) | 1.1275 (rise, 1.5 ns, 0.0005 pF) |
| mux2i_1 | S→Y | positive_unate | 1.0979 (fall, 1.5 ns, 0.0005 pF) | 1.0980 (fall, 1.5 ns, 0.0005 pF) |
| xnor2_1 | A→Y | negative_unate | 1.1188 (rise, 1.5 ns, 0.0005 pF) | 1.1181 (rise, 1.5 ns, 0.0005 pF) |
| xnor2_1 | A→Y | positive_unate | 1.1026 (fall, 1.5 ns, 0.0005 pF) | 1.1026 (fall, 1.5 ns, 0.0005 pF) |
| xnor2_1 | B→Y | negative_unate | 1.0979 (rise, 1.5 ns, 0.0005 pF) | 1.0887 (rise, 1.5 ns, 0.0005 pF) |
| xnor2_1 | B→Y | positive_unate | 1.1087 (fall, 1.5 ns, 0.0005 pF) | 1.1093 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→COUT | positive_unate | 1.0753 (fall, 1.5 ns, 0.0005 pF) | 1.0749 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | B→COUT | positive_unate | 1.0596 (fall, 1.5 ns, 0.0005 pF) | 1.0573 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | CIN→COUT | positive_unate | 1.0615 (fall, 1.5 ns, 0.0005 pF) | 1.0592 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→SUM | positive_unate | 1.0840 (fall, 1.5 ns, 0.0005 pF) | 1.0825 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | A→SUM | negative_unate | 1.0718 (rise, 1.5 ns, 0.0005 pF) | 1.0714 (rise, 1.5 ns, 0.0005 pF) |
| fa_1 | B→SUM | positive_unate | 1.0681 (fall, 1.5 ns, 0.0005 pF) | 1.0649 (fall, 1.5 ns, 0.0005 pF) |
| fa_1 | B→SUM | negative_unate | 1.0587 (rise, 1.5 ns, 0.0005 pF) | 1.0567 (rise, 1.5 ns, 0.0005 pF) |
| fa_1 | CIN→SUM | positive_unate | 1.0594 (fall, 0.01 ns, 0.00131168 pF) | 1.0552 (fall, 0.01 ns, 0.00131168 pF) |
| fa_1 | CIN→SUM | negative_unate | 1.0592 (rise, 1.5 ns, 0.0005 pF) | 1.0573 (rise, 1.5 ns, 0.0005 pF) |
| clkinv_8 | A→Y | negative_unate | 1.3203 (rise, 1.5 ns, 0.0005 pF) | 1.3203 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | A→Y | negative_unate | 1.1548 (rise, 1.5 ns, 0.0005 pF) | 1.1558 (rise, 1.5 ns, 0.0005 pF) |
| nand2_1 | B→Y | negative_unate | 1.1303 (rise, 1.5 ns, 0.0005 pF) | 1.1304 (rise, 1.5 ns, 0.0005 pF) |
| buf_1 | A→X | positive_unate | 1.1065 (fall, 1.5 ns, 0.0005 pF) | 1.1065 (fall, 1.5 ns, 0.0005 pF) |
