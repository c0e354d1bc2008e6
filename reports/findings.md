# Ageing findings: the derate limit and the dominant pMOS

Run: 2026-12-21 08:20 UTC, commit af466289630a, 'python -m udagecheck.findings --profile profiles/automotive_125C_10y.toml --derate reports/derate.csv --dominant reports/dominant.csv --out reports/findings.md sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1'.

26 of 28 arcs in 8 of 8 cells are over the derate limit of 0.05 after 10 years at 125 °C (profile automotive_125C_10y). An arc is over the limit when its delay change over the fresh delay plus the input transition, (aged − fresh) / (fresh + input transition), exceeds the limit at any entry of its cell_rise or cell_fall table. This figure is signed and has no floor, so entries with negative or near-zero fresh delays count, and an entry that gets faster with age is never over.

## Cells over the limit

The worst figure of a cell is the largest over its arcs. You should look at these cells first, because their delays grow by more than the guard band allows.

| cell | arcs over | worst figure | over by | arc that sets it | entry (output edge, input transition, load) |
|---|---|---|---|---|---|
| nor3_4 | 3 of 3 | 0.06936 | 0.01936 | C→Y negative_unate | rise, 0.01 ns, 0.162974 pF |
| a22oi_2 | 4 of 4 | 0.06537 | 0.01537 | B2→Y negative_unate | rise, 0.01 ns, 0.178538 pF |
| mux2i_1 | 4 of 4 | 0.06521 | 0.01521 | A0→Y negative_unate | rise, 0.01 ns, 0.0723366 pF |
| xnor2_1 | 2 of 4 | 0.06518 | 0.01518 | B→Y negative_unate | rise, 0.01 ns, 0.0732522 pF |
| fa_1 | 9 of 9 | 0.05527 | 0.00527 | CIN→SUM positive_unate | fall, 0.01 ns, 0.00131168 pF |
| nand2_1 | 2 of 2 | 0.05469 | 0.00469 | B→Y negative_unate | rise, 0.01 ns, 0.173045 pF |
| clkinv_8 | 1 of 1 | 0.05427 | 0.00427 | A→Y negative_unate | rise, 0.01 ns, 1.28541 pF |
| buf_1 | 1 of 1 | 0.05346 | 0.00346 | A→X positive_unate | rise, 0.01 ns, 0.13093 pF |

## Arcs

The arcs over the limit come first, sorted by how far over, and the rest follow in library order. The worst figure is given with the entry that sets it. The derate and its entry are read from the derate CSV. The dominant pMOS is the one whose shift alone changes the delay most on the output edge that carries the derate. It is measured with the side state and at the entry given, and its share is its own delay change over the change with every pMOS shifted. The shares of a cell's pMOS need not add up to 1, because the shifts interact.

| cell | arc | timing_sense | over the limit | worst figure | entry of the worst figure | derate | entry of the derate | dominant pMOS | share | dominant pMOS measured at |
|---|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | C→Y | negative_unate | yes, by 0.01936 | 0.06936 | rise, 0.01 ns, 0.162974 pF | 1.09614 | rise, 1.5 ns, 0.0005 pF | X1 (gate C, 4 fingers, 44.133 mV) | 0.849 | C 1→0, A=0, B=0, 0.466527 ns, 0.01635405 pF |
| nor3_4 | B→Y | negative_unate | yes, by 0.01851 | 0.06851 | rise, 0.01 ns, 0.162974 pF | 1.11339 | rise, 0.650743 ns, 0.0005 pF | X2 (gate B, 4 fingers, 44.133 mV) | 0.598 | B 1→0, A=0, C=0, 0.282311 ns, 0.0236811 pF |
| nor3_4 | A→Y | negative_unate | yes, by 0.01792 | 0.06792 | rise, 0.01 ns, 0.162974 pF | 1.14790 | rise, 1.5 ns, 0.0005 pF | X0 (gate A, 4 fingers, 44.133 mV) | 0.549 | A 1→0, B=0, C=0, 0.282311 ns, 0.0236811 pF |
| a22oi_2 | B2→Y | negative_unate | yes, by 0.01537 | 0.06537 | rise, 0.01 ns, 0.178538 pF | 1.10097 | rise, 1.5 ns, 0.0005 pF | X8 (gate B2, 2 fingers, 44.133 mV) | 0.820 | B2 1→0, A1=1, A2=0, B1=1, 0.282311 ns, 0.01730701 pF |
| a22oi_2 | B1→Y | negative_unate | yes, by 0.01535 | 0.06535 | rise, 0.01 ns, 0.178538 pF | 1.11151 | rise, 1.5 ns, 0.0005 pF | X4 (gate B1, 2 fingers, 44.133 mV) | 0.831 | B1 1→0, A1=1, A2=0, B2=1, 0.282311 ns, 0.01730701 pF |
| mux2i_1 | A0→Y | negative_unate | yes, by 0.01521 | 0.06521 | rise, 0.01 ns, 0.0723366 pF | 1.11031 | rise, 1.5 ns, 0.0005 pF | X4 (gate A0, 1 finger, 44.133 mV) | 0.800 | A0 1→0, A1=1, S=0, 0.282311 ns, 0.0137794 pF |
| xnor2_1 | B→Y | negative_unate | yes, by 0.01518 | 0.06518 | rise, 0.01 ns, 0.0732522 pF | 1.10580 | rise, 1.5 ns, 0.0005 pF | X8 (gate B, 1 finger, 44.133 mV) | 0.841 | B 1→0, A=0, 0.282311 ns, 0.00605195 pF |
| mux2i_1 | A1→Y | negative_unate | yes, by 0.01517 | 0.06517 | rise, 0.01 ns, 0.0723366 pF | 1.11027 | rise, 1.5 ns, 0.0005 pF | X2 (gate A1, 1 finger, 44.133 mV) | 0.794 | A1 1→0, A0=1, S=1, 0.282311 ns, 0.0137794 pF |
| a22oi_2 | A2→Y | negative_unate | yes, by 0.01495 | 0.06495 | rise, 0.01 ns, 0.178538 pF | 1.12648 | rise, 1.5 ns, 0.0005 pF | X0 (gate A2, 2 fingers, 44.133 mV) | 0.512 | A2 1→0, A1=1, B1=1, B2=0, 0.122474 ns, 0.00944822 pF |
| a22oi_2 | A1→Y | negative_unate | yes, by 0.01494 | 0.06494 | rise, 0.01 ns, 0.178538 pF | 1.13990 | rise, 1.5 ns, 0.0005 pF | X11 (gate A1, 2 fingers, 44.133 mV) | 0.578 | A1 1→0, A2=1, B1=1, B2=0, 0.282311 ns, 0.0251658 pF |
| xnor2_1 | A→Y | negative_unate | yes, by 0.01485 | 0.06485 | rise, 0.01 ns, 0.0732522 pF | 1.12564 | rise, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 0.517 | A 1→0, B=0, 0.122474 ns, 0.00605195 pF |
| mux2i_1 | S→Y | negative_unate | yes, by 0.01476 | 0.06476 | rise, 0.01 ns, 0.0723366 pF | 1.13364 | rise, 1.5 ns, 0.0005 pF | X0 (gate S, 1 finger, 44.133 mV) | 0.528 | S 1→0, A0=0, A1=1, 0.122474 ns, 0.00601401 pF |
| mux2i_1 | S→Y | positive_unate | yes, by 0.01336 | 0.06336 | rise, 0.01 ns, 0.0723366 pF | 1.10208 | fall, 1.5 ns, 0.0005 pF | X6 (gate S, 1 finger, 44.133 mV) | 1.137 | S 1→0, A0=1, A1=0, 0.122474 ns, 0.00601401 pF |
| fa_1 | CIN→SUM | positive_unate | yes, by 0.00527 | 0.05527 | fall, 0.01 ns, 0.00131168 pF | 1.05715 | fall, 1.5 ns, 0.00131168 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.659 | CIN 1→0, A=0, B=0, 0.122474 ns, 0.00902701 pF |
| nand2_1 | B→Y | negative_unate | yes, by 0.00469 | 0.05469 | rise, 0.01 ns, 0.173045 pF | 1.14051 | rise, 1.5 ns, 0.0005 pF | X3 (gate B, 1 finger, 44.133 mV) | 1.000 | B 1→0, A=1, 0.282311 ns, 0.00930174 pF |
| nand2_1 | A→Y | negative_unate | yes, by 0.00466 | 0.05466 | rise, 0.01 ns, 0.173045 pF | 1.16812 | rise, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 1.000 | A 1→0, B=1, 0.282311 ns, 0.00930174 pF |
| clkinv_8 | A→Y | negative_unate | yes, by 0.00427 | 0.05427 | rise, 0.01 ns, 1.28541 pF | 1.34961 | rise, 1.5 ns, 0.0005 pF | X1 (gate A, 12 fingers, 44.133 mV) | 1.000 | A 1→0, 0.282311 ns, 0.093832 pF |
| fa_1 | B→SUM | negative_unate | yes, by 0.00366 | 0.05366 | rise, 0.01 ns, 0.162974 pF | 1.05817 | rise, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.610 | B 1→0, A=0, CIN=1, 0.122474 ns, 0.00902701 pF |
| fa_1 | A→SUM | negative_unate | yes, by 0.00362 | 0.05362 | rise, 0.01 ns, 0.162974 pF | 1.07106 | rise, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.502 | A 1→0, B=0, CIN=1, 0.122474 ns, 0.00902701 pF |
| buf_1 | A→X | positive_unate | yes, by 0.00346 | 0.05346 | rise, 0.01 ns, 0.13093 pF | 1.11202 | fall, 1.5 ns, 0.0005 pF | X0 (gate A, 1 finger, 44.133 mV) | 1.058 | A 1→0, 0.122474 ns, 0.00809106 pF |
| fa_1 | B→SUM | positive_unate | yes, by 0.00336 | 0.05336 | fall, 0.01 ns, 0.00131168 pF | 1.06803 | fall, 1.5 ns, 0.0005 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.515 | B 1→0, A=0, CIN=0, 0.122474 ns, 0.00902701 pF |
| fa_1 | CIN→SUM | negative_unate | yes, by 0.00275 | 0.05275 | rise, 0.01 ns, 0.162974 pF | 1.05849 | rise, 1.5 ns, 0.0005 pF | X9 (gate CIN, 1 finger, 44.133 mV) | 0.634 | CIN 1→0, A=0, B=1, 0.122474 ns, 0.00902701 pF |
| fa_1 | A→SUM | positive_unate | yes, by 0.00264 | 0.05264 | fall, 0.01 ns, 0.00131168 pF | 1.08316 | fall, 1.5 ns, 0.0005 pF | X26 (gate CIN, 1 finger, 44.133 mV) | 0.502 | A 1→0, B=0, CIN=0, 0.122474 ns, 0.00902701 pF |
| fa_1 | CIN→COUT | positive_unate | yes, by 0.00104 | 0.05104 | rise, 0.01 ns, 0.163889 pF | 1.06090 | fall, 1.5 ns, 0.0005 pF | X9 (gate CIN, 1 finger, 44.133 mV) | 0.837 | CIN 1→0, A=0, B=1, 0.282311 ns, 0.00905233 pF |
| fa_1 | A→COUT | positive_unate | yes, by 0.00088 | 0.05088 | fall, 0.01 ns, 0.00131291 pF | 1.07444 | fall, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.633 | A 1→0, B=0, CIN=1, 0.122474 ns, 0.00905233 pF |
| fa_1 | B→COUT | positive_unate | yes, by 0.00065 | 0.05065 | fall, 0.01 ns, 0.00131291 pF | 1.05903 | fall, 1.5 ns, 0.0005 pF | X13 (gate B, 1 finger, 44.133 mV) | 0.793 | B 1→0, A=0, CIN=1, 0.122474 ns, 0.00905233 pF |
| xnor2_1 | A→Y | positive_unate | no | 0.04517 | rise, 0.01 ns, 0.0732522 pF | 1.10609 | fall, 1.5 ns, 0.0005 pF | X6 (gate A, 1 finger, 44.133 mV) | 1.046 | A 1→0, B=1, 0.122474 ns, 0.00605195 pF |
| xnor2_1 | B→Y | positive_unate | no | 0.04510 | rise, 0.01 ns, 0.0732522 pF | 1.11245 | fall, 1.5 ns, 0.0005 pF | X1 (gate B, 1 finger, 44.133 mV) | 1.151 | B 1→0, A=1, 0.122474 ns, 0.00605195 pF |

![Derate per arc, grouped by cell](findings_derate.png)

The figure shows the derate of every arc, grouped by cell. An arc is labelled by its related pin and output pin, with + for positive_unate and − for negative_unate.

## The limit and the derate

The derate and the limit measure different things, so you must not compare one with the other. The derate is the raw ratio aged/fresh, taken only at entries whose fresh delay is at least 20 ps, and it feeds the derate scripts under sta/derate/. It is largest where the fresh delay is short against the change. The limit's figure divides the change by the fresh delay plus the input transition, so a small change on a slow input ramp is not mistaken for a large slowdown. It has no floor and changes smoothly with the fresh delay, so two cells that age equally are judged alike when their fresh delays lie on either side of the derate's floor.

## Files read

The page is written by udagecheck/findings.py from these files.

| file | read for | origin |
|---|---|---|
| profiles/automotive_125C_10y.toml | derate_limit 0.05 | sha256 986b57d7b78bf72b |
| build/lib/tt_100C_1v80.lib | fresh cell_rise and cell_fall | merged library |
| build/lib/tt_100C_1v80_aged.lib | aged cell_rise and cell_fall | merged library |
| reports/derate.csv | derate and the entry that carries it | udagecheck/derate.py, run 2026-12-21 06:09 UTC, commit 9b61c6e8341c |
| reports/dominant.csv | dominant pMOS and its share | udagecheck/dominant.py, run 2026-12-21 08:19 UTC, commit af466289630a |
