# Ageing findings: the derate limit and the dominant pMOS

Run: 2026-12-21 17:06 UTC, commit 023458d9f400, 'python -m udagecheck.findings.page --profile profiles/automotive_125C_10y.toml --derate reports/derate.csv --dominant reports/dominant.csv --out reports/findings.md sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1'.

26 of 28 arcs in 8 of 8 cells are over the derate limit of 0.05 after 10 years at 125 °C (profile automotive_125C_10y). An arc is over the limit when its delay change over the fresh delay plus the input transition, (aged − fresh) / (fresh + input transition), exceeds the limit at any entry of its cell_rise or cell_fall table. This figure is signed and has no floor, so entries with negative or near-zero fresh delays count, and an entry that gets faster with age is never over.

NBTI: every pMOS. PBTI: every nMOS, by the profile's [pbti.trapping], [pbti.interface] and [pbti.oxide] tables.

## Cells over the limit

The worst figure of a cell is the largest over its arcs. You should look at these cells first, because their delays grow by more than the guard band allows.

| cell | arcs over | worst figure | over by | arc that sets it | entry (output edge, input transition, load) |
|---|---|---|---|---|---|
| nor3_4 | 3 of 3 | 0.06932 | 0.01932 | C→Y negative_unate | rise, 0.01 ns, 0.162974 pF |
| a22oi_2 | 4 of 4 | 0.06533 | 0.01533 | B2→Y negative_unate | rise, 0.01 ns, 0.178538 pF |
| xnor2_1 | 2 of 4 | 0.06515 | 0.01515 | B→Y negative_unate | rise, 0.01 ns, 0.0732522 pF |
| mux2i_1 | 4 of 4 | 0.06514 | 0.01514 | A0→Y negative_unate | rise, 0.01 ns, 0.0723366 pF |
| fa_1 | 9 of 9 | 0.05798 | 0.00798 | CIN→SUM positive_unate | fall, 0.01 ns, 0.00131168 pF |
| nand2_1 | 2 of 2 | 0.05469 | 0.00469 | B→Y negative_unate | rise, 0.01 ns, 0.173045 pF |
| clkinv_8 | 1 of 1 | 0.05427 | 0.00427 | A→Y negative_unate | rise, 0.01 ns, 1.28541 pF |
| buf_1 | 1 of 1 | 0.05359 | 0.00359 | A→X positive_unate | rise, 0.01 ns, 0.13093 pF |

## Arcs

The arcs over the limit come first, sorted by how far over, and the rest follow in library order. The worst figure is given with the entry that sets it. The derate and its entry are read from the derate CSV. The dominant pMOS is the one whose shift alone changes the delay most on the output edge that carries the derate. It is measured with the side state and at the entry given, and its share is its own delay change over the change with every transistor of both kinds shifted. The largest nMOS is the nMOS whose shift alone changes the delay most on the same output edge, with the same side state and entry, and its share is taken the same way. It is none when the profile has no PBTI, because the aged netlists then shift no nMOS. The shares of a cell's transistors need not add up to 1, because the shifts interact.

| cell | arc | timing_sense | over the limit | worst figure | entry of the worst figure | derate | entry of the derate | dominant pMOS | share | largest nMOS | nMOS share | shares measured at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | C→Y | negative_unate | yes, by 0.01932 | 0.06932 | rise, 0.01 ns, 0.162974 pF | 1.08475 | rise, 1.5 ns, 0.0005 pF | X1 (gate C, 4 fingers, 44.133 mV) | 0.806 | X12 (gate C, 4 fingers, 5.337 mV) | -0.012 | C 1→0, A=0, B=0, 0.282311 ns, 0.01635405 pF |
| nor3_4 | B→Y | negative_unate | yes, by 0.01847 | 0.06847 | rise, 0.01 ns, 0.162974 pF | 1.11143 | rise, 0.650743 ns, 0.0005 pF | X2 (gate B, 4 fingers, 44.133 mV) | 0.597 | X11 (gate B, 4 fingers, 5.337 mV) | 0.001 | B 1→0, A=0, C=0, 0.282311 ns, 0.0236811 pF |
| nor3_4 | A→Y | negative_unate | yes, by 0.01789 | 0.06789 | rise, 0.01 ns, 0.162974 pF | 1.14426 | rise, 1.075371 ns, 0.0005 pF | X0 (gate A, 4 fingers, 44.133 mV) | 0.548 | X3 (gate A, 4 fingers, 5.337 mV) | 0.001 | A 1→0, B=0, C=0, 0.282311 ns, 0.0236811 pF |
| a22oi_2 | B2→Y | negative_unate | yes, by 0.01533 | 0.06533 | rise, 0.01 ns, 0.178538 pF | 1.09466 | rise, 1.5 ns, 0.0005 pF | X8 (gate B2, 2 fingers, 44.133 mV) | 0.825 | X9 (gate B2, 2 fingers, 5.337 mV) | -0.003 | B2 1→0, A1=1, A2=0, B1=1, 0.282311 ns, 0.01730701 pF |
| a22oi_2 | B1→Y | negative_unate | yes, by 0.01530 | 0.06530 | rise, 0.01 ns, 0.178538 pF | 1.10345 | rise, 1.5 ns, 0.0005 pF | X4 (gate B1, 2 fingers, 44.133 mV) | 0.835 | X10 (gate B1, 2 fingers, 5.337 mV) | -0.004 | B1 1→0, A1=1, A2=0, B2=1, 0.282311 ns, 0.01730701 pF |
| xnor2_1 | B→Y | negative_unate | yes, by 0.01515 | 0.06515 | rise, 0.01 ns, 0.0732522 pF | 1.09788 | rise, 1.5 ns, 0.0005 pF | X8 (gate B, 1 finger, 44.133 mV) | 0.817 | X3 (gate B, 1 finger, 5.337 mV) | -0.003 | B 1→0, A=0, 0.282311 ns, 0.009973675 pF |
| mux2i_1 | A0→Y | negative_unate | yes, by 0.01514 | 0.06514 | rise, 0.01 ns, 0.0723366 pF | 1.10258 | rise, 1.5 ns, 0.0005 pF | X4 (gate A0, 1 finger, 44.133 mV) | 0.803 | X9 (gate A0, 1 finger, 5.337 mV) | -0.002 | A0 1→0, A1=1, S=0, 0.282311 ns, 0.0137794 pF |
| mux2i_1 | A1→Y | negative_unate | yes, by 0.01511 | 0.06511 | rise, 0.01 ns, 0.0723366 pF | 1.10256 | rise, 1.5 ns, 0.0005 pF | X2 (gate A1, 1 finger, 44.133 mV) | 0.781 | X9 (gate A0, 1 finger, 5.337 mV) | -0.004 | A1 1→0, A0=1, S=1, 0.122474 ns, 0.00601401 pF |
| a22oi_2 | A2→Y | negative_unate | yes, by 0.01491 | 0.06491 | rise, 0.01 ns, 0.178538 pF | 1.12261 | rise, 1.5 ns, 0.0005 pF | X0 (gate A2, 2 fingers, 44.133 mV) | 0.515 | X1 (gate A1, 2 fingers, 5.337 mV) | -0.003 | A2 1→0, A1=1, B1=1, B2=0, 0.122474 ns, 0.00944822 pF |
| a22oi_2 | A1→Y | negative_unate | yes, by 0.01489 | 0.06489 | rise, 0.01 ns, 0.178538 pF | 1.13495 | rise, 1.5 ns, 0.0005 pF | X11 (gate A1, 2 fingers, 44.133 mV) | 0.578 | X10 (gate B1, 2 fingers, 5.337 mV) | -0.002 | A1 1→0, A2=1, B1=1, B2=0, 0.282311 ns, 0.0251658 pF |
| xnor2_1 | A→Y | negative_unate | yes, by 0.01481 | 0.06481 | rise, 0.01 ns, 0.0732522 pF | 1.11882 | rise, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 0.519 | X4 (gate a_47_47, 1 finger, 5.602 mV) | -0.004 | A 1→0, B=0, 0.122474 ns, 0.00605195 pF |
| mux2i_1 | S→Y | negative_unate | yes, by 0.01472 | 0.06472 | rise, 0.01 ns, 0.0723366 pF | 1.12777 | rise, 1.5 ns, 0.0005 pF | X0 (gate S, 1 finger, 44.133 mV) | 0.530 | X3 (gate A1, 1 finger, 5.337 mV) | -0.004 | S 1→0, A0=0, A1=1, 0.122474 ns, 0.00601401 pF |
| mux2i_1 | S→Y | positive_unate | yes, by 0.01347 | 0.06347 | rise, 0.01 ns, 0.0723366 pF | 1.09793 | fall, 1.5 ns, 0.0005 pF | X6 (gate S, 1 finger, 44.133 mV) | 0.993 | X7 (gate a_283_205, 1 finger, 5.337 mV) | 0.072 | S 1→0, A0=1, A1=0, 0.122474 ns, 0.00601401 pF |
| fa_1 | CIN→SUM | positive_unate | yes, by 0.00798 | 0.05798 | fall, 0.01 ns, 0.00131168 pF | 1.05936 | fall, 0.01 ns, 0.00131168 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.625 | X10 (gate a_995_47, 1 finger, 5.337 mV) | 0.057 | CIN 1→0, A=0, B=0, 0.122474 ns, 0.00902701 pF |
| fa_1 | B→SUM | positive_unate | yes, by 0.00582 | 0.05582 | fall, 0.01 ns, 0.00131168 pF | 1.06809 | fall, 1.5 ns, 0.0005 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.494 | X10 (gate a_995_47, 1 finger, 5.337 mV) | 0.054 | B 1→0, A=0, CIN=0, 0.122474 ns, 0.00902701 pF |
| fa_1 | A→SUM | positive_unate | yes, by 0.00555 | 0.05555 | fall, 0.01 ns, 0.00131168 pF | 1.08405 | fall, 1.5 ns, 0.0005 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.478 | X10 (gate a_995_47, 1 finger, 5.337 mV) | 0.052 | A 1→0, B=0, CIN=0, 0.122474 ns, 0.00902701 pF |
| fa_1 | A→SUM | negative_unate | yes, by 0.00531 | 0.05531 | rise, 0.01 ns, 0.0005 pF | 1.07183 | rise, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.480 | X8 (gate a_76_199, 1 finger, 5.337 mV) | 0.051 | A 1→0, B=0, CIN=1, 0.122474 ns, 0.00902701 pF |
| fa_1 | B→SUM | negative_unate | yes, by 0.00518 | 0.05518 | rise, 0.01 ns, 0.0005 pF | 1.05866 | rise, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.583 | X8 (gate a_76_199, 1 finger, 5.337 mV) | 0.056 | B 1→0, A=0, CIN=1, 0.122474 ns, 0.00902701 pF |
| nand2_1 | B→Y | negative_unate | yes, by 0.00469 | 0.05469 | rise, 0.01 ns, 0.173045 pF | 1.13034 | rise, 1.5 ns, 0.0005 pF | X3 (gate B, 1 finger, 44.133 mV) | 1.005 | X2 (gate B, 1 finger, 5.337 mV) | -0.004 | B 1→0, A=1, 0.282311 ns, 0.00930174 pF |
| nand2_1 | A→Y | negative_unate | yes, by 0.00465 | 0.05465 | rise, 0.01 ns, 0.173045 pF | 1.15485 | rise, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 1.004 | X1 (gate A, 1 finger, 5.337 mV) | -0.006 | A 1→0, B=1, 0.282311 ns, 0.00930174 pF |
| clkinv_8 | A→Y | negative_unate | yes, by 0.00427 | 0.05427 | rise, 0.01 ns, 1.28541 pF | 1.32031 | rise, 1.5 ns, 0.0005 pF | X1 (gate A, 12 fingers, 44.133 mV) | 1.002 | X0 (gate A, 8 fingers, 5.337 mV) | -0.004 | A 1→0, 0.282311 ns, 0.093832 pF |
| fa_1 | A→COUT | positive_unate | yes, by 0.00394 | 0.05394 | fall, 0.01 ns, 0.00131291 pF | 1.07534 | fall, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.597 | X27 (gate a_76_199, 1 finger, 5.337 mV) | 0.058 | A 1→0, B=0, CIN=1, 0.122474 ns, 0.00905233 pF |
| fa_1 | CIN→SUM | negative_unate | yes, by 0.00369 | 0.05369 | rise, 0.01 ns, 0.162974 pF | 1.05922 | rise, 1.5 ns, 0.0005 pF | X9 (gate CIN, 1 finger, 44.133 mV) | 0.600 | X8 (gate a_76_199, 1 finger, 5.337 mV) | 0.061 | CIN 1→0, A=0, B=1, 0.122474 ns, 0.00902701 pF |
| fa_1 | B→COUT | positive_unate | yes, by 0.00366 | 0.05366 | fall, 0.01 ns, 0.00131291 pF | 1.05962 | fall, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.747 | X27 (gate a_76_199, 1 finger, 5.337 mV) | 0.065 | B 1→0, A=0, CIN=1, 0.122474 ns, 0.00905233 pF |
| buf_1 | A→X | positive_unate | yes, by 0.00359 | 0.05359 | rise, 0.01 ns, 0.13093 pF | 1.10649 | fall, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 0.975 | X1 (gate a_27_47, 1 finger, 5.337 mV) | 0.080 | A 1→0, 0.122474 ns, 0.00809106 pF |
| fa_1 | CIN→COUT | positive_unate | yes, by 0.00309 | 0.05309 | fall, 0.01 ns, 0.00131291 pF | 1.06151 | fall, 1.5 ns, 0.0005 pF | X9 (gate CIN, 1 finger, 44.133 mV) | 0.790 | X27 (gate a_76_199, 1 finger, 5.337 mV) | 0.063 | CIN 1→0, A=0, B=1, 0.282311 ns, 0.00905233 pF |
| xnor2_1 | A→Y | positive_unate | no | 0.04579 | rise, 0.01 ns, 0.0732522 pF | 1.10264 | fall, 1.5 ns, 0.0005 pF | X6 (gate A, 1 finger, 44.133 mV) | 0.957 | X4 (gate a_47_47, 1 finger, 5.602 mV) | 0.081 | A 1→0, B=1, 0.122474 ns, 0.00605195 pF |
| xnor2_1 | B→Y | positive_unate | no | 0.04567 | rise, 0.01 ns, 0.0732522 pF | 1.10871 | fall, 1.5 ns, 0.0005 pF | X1 (gate B, 1 finger, 44.133 mV) | 1.028 | X4 (gate a_47_47, 1 finger, 5.602 mV) | 0.091 | B 1→0, A=1, 0.122474 ns, 0.00605195 pF |

![Derate per arc, grouped by cell](findings_derate.png)

The figure shows the derate of every arc, grouped by cell. An arc is labelled by its related pin and output pin, with + for positive_unate and − for negative_unate.

## The limit and the derate

The derate and the limit measure different things, so you must not compare one with the other. The derate is the raw ratio aged/fresh, taken only at entries whose fresh delay is at least 20 ps, and it feeds the derate scripts under sta/derate/. It is largest where the fresh delay is short against the change. The limit's figure divides the change by the fresh delay plus the input transition, so a small change on a slow input ramp is not mistaken for a large slowdown. It has no floor and changes smoothly with the fresh delay, so two cells that age equally are judged alike when their fresh delays lie on either side of the derate's floor.

## Files read

The page is written by udagecheck/findings/page.py from these files.

| file | read for | origin |
|---|---|---|
| profiles/automotive_125C_10y.toml | derate_limit 0.05, PBTI | sha256 8c13969ad3f6a99e |
| build/lib/tt_100C_1v80.lib | fresh cell_rise and cell_fall | merged library |
| build/lib/tt_100C_1v80_aged.lib | aged cell_rise and cell_fall | merged library |
| reports/derate.csv | derate and the entry that carries it | udagecheck/findings/derate.py, run 2026-12-21 17:02 UTC, commit 023458d9f400 |
| reports/dominant.csv | each transistor's share, the dominant pMOS and the largest nMOS | udagecheck/findings/dominant.py, run 2026-12-21 17:06 UTC, commit 023458d9f400 |
