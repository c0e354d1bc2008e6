# Fresh tables against the kit's at tt_100C_1v80

Generator: udagecheck/report.py (fresh_report). Run (text and figures): 2026-12-19 21:21 UTC, commit 23026d847d5f, 'udagecheck fresh-report --corner tt_100C_1v80 --out reports/fresh.md --signoff-report build/signoff/reference/report.json sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1'.
Ours: build/char/tt_100C_1v80/*.json (ngspice on the extracted netlists); kit: sky130_fd_sc_hd__tt_100C_1v80.lib; compared on the kit's index_1 × index_2 points.
Error = (ours − kit) / kit on entries with |kit| ≥ 20 ps; entries under 20 ps are given in ps.

signoff's figure kit_median_error_tt_100C_1v80_extracted_pct = 5.58 % (bar: at most 10 %, margin 4.42 points), from build/signoff/reference/report.json (signoff 1.6c, verdict PARTIAL, file time 2026-12-19 21:21 UTC; it judged build/lib/tt_100C_1v80.lib, sha256 08205da258a8).
Over all 5440 entries at or above 20 ps here: median |error| 5.60 %, signed median +2.16 %, largest -106.57 %; 48 entries under 20 ps, largest there +25.65 ps.

![delays](fresh_delay_hist.png)

reports/fresh_delay_hist.png, delays: 2744 entries of 8 cells, 2735 with |kit| ≥ 20 ps in 2.5 % bins from −30 to +30 % (hatched: the open bins beyond), 9 under 20 ps in 2 ps bins from −10 to +10 ps (right).

![transitions](fresh_transition_hist.png)

reports/fresh_transition_hist.png, transitions: 2744 entries of 8 cells, 2705 with |kit| ≥ 20 ps in 2.5 % bins from −30 to +30 % (hatched: the open bins beyond), 39 under 20 ps in 2 ps bins from −10 to +10 ps (right).

Per cell and table (all arcs of the cell):

| cell | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |
|---|---|---|---|---|---|---|---|
| nor3_4 | cell_rise | 147 | -10.42 | 10.42 | -13.90 | 0 | — |
| nor3_4 | cell_fall | 140 | -2.31 | 5.23 | -106.57 | 7 | +25.65 |
| nor3_4 | rise_transition | 147 | -11.20 | 11.20 | -15.03 | 0 | — |
| nor3_4 | fall_transition | 135 | -8.57 | 8.57 | -20.08 | 12 | -3.28 |
| a22oi_2 | cell_rise | 196 | -3.71 | 4.16 | -6.79 | 0 | — |
| a22oi_2 | cell_fall | 196 | -2.17 | 2.32 | -7.29 | 0 | — |
| a22oi_2 | rise_transition | 196 | -5.72 | 5.72 | -6.90 | 0 | — |
| a22oi_2 | fall_transition | 196 | -0.32 | 2.52 | +20.80 | 0 | — |
| mux2i_1 | cell_rise | 196 | +5.77 | 6.08 | -25.20 | 0 | — |
| mux2i_1 | cell_fall | 196 | -4.45 | 4.98 | +32.17 | 0 | — |
| mux2i_1 | rise_transition | 196 | +7.49 | 7.49 | +65.41 | 0 | — |
| mux2i_1 | fall_transition | 196 | -2.96 | 4.65 | +34.95 | 0 | — |
| xnor2_1 | cell_rise | 196 | +1.13 | 1.47 | +8.15 | 0 | — |
| xnor2_1 | cell_fall | 196 | -1.33 | 1.53 | -16.65 | 0 | — |
| xnor2_1 | rise_transition | 196 | +1.39 | 2.36 | +6.10 | 0 | — |
| xnor2_1 | fall_transition | 195 | -0.40 | 2.09 | -5.08 | 1 | +0.91 |
| fa_1 | cell_rise | 441 | +9.62 | 9.62 | +23.06 | 0 | — |
| fa_1 | cell_fall | 441 | +3.77 | 3.77 | +8.00 | 0 | — |
| fa_1 | rise_transition | 441 | +8.28 | 8.28 | +28.30 | 0 | — |
| fa_1 | fall_transition | 441 | +5.63 | 5.63 | +14.91 | 0 | — |
| clkinv_8 | cell_rise | 47 | -9.60 | 9.60 | -17.46 | 2 | -2.79 |
| clkinv_8 | cell_fall | 49 | -8.34 | 8.34 | -13.60 | 0 | — |
| clkinv_8 | rise_transition | 42 | -10.51 | 10.51 | -19.92 | 7 | -2.34 |
| clkinv_8 | fall_transition | 41 | -9.46 | 9.46 | -16.95 | 8 | -1.72 |
| nand2_1 | cell_rise | 98 | +17.01 | 17.01 | +39.50 | 0 | — |
| nand2_1 | cell_fall | 98 | +3.65 | 4.00 | -32.82 | 0 | — |
| nand2_1 | rise_transition | 96 | +17.59 | 17.59 | +28.20 | 2 | +5.52 |
| nand2_1 | fall_transition | 93 | +5.24 | 5.24 | +14.36 | 5 | +3.10 |
| buf_1 | cell_rise | 49 | +7.91 | 7.91 | +11.60 | 0 | — |
| buf_1 | cell_fall | 49 | +6.46 | 6.46 | +10.85 | 0 | — |
| buf_1 | rise_transition | 49 | +9.48 | 9.48 | +12.38 | 0 | — |
| buf_1 | fall_transition | 45 | +0.70 | 1.19 | +6.93 | 4 | +1.35 |

Per arc:

| cell | arc | sense | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |
|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | A→Y | negative_unate | cell_rise | 49 | -10.66 | 10.66 | -13.77 | 0 | — |
| nor3_4 | A→Y | negative_unate | cell_fall | 48 | -0.46 | 4.00 | +49.06 | 1 | -0.53 |
| nor3_4 | A→Y | negative_unate | rise_transition | 49 | -11.35 | 11.35 | -15.03 | 0 | — |
| nor3_4 | A→Y | negative_unate | fall_transition | 49 | -13.35 | 13.35 | -20.08 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_rise | 49 | -10.45 | 10.45 | -13.21 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_fall | 47 | -2.12 | 4.78 | +71.11 | 2 | +24.48 |
| nor3_4 | B→Y | negative_unate | rise_transition | 49 | -11.33 | 11.33 | -14.60 | 0 | — |
| nor3_4 | B→Y | negative_unate | fall_transition | 45 | -8.47 | 8.47 | -15.25 | 4 | -3.28 |
| nor3_4 | C→Y | negative_unate | cell_rise | 49 | -10.34 | 10.34 | -13.90 | 0 | — |
| nor3_4 | C→Y | negative_unate | cell_fall | 45 | -5.88 | 7.62 | -106.57 | 4 | +25.65 |
| nor3_4 | C→Y | negative_unate | rise_transition | 49 | -11.15 | 11.15 | -14.99 | 0 | — |
| nor3_4 | C→Y | negative_unate | fall_transition | 41 | -5.48 | 5.48 | -14.32 | 8 | -1.49 |
| a22oi_2 | A1→Y | negative_unate | cell_rise | 49 | -4.17 | 4.74 | -5.80 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | cell_fall | 49 | -2.64 | 2.64 | -6.95 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | rise_transition | 49 | -5.62 | 5.62 | -6.17 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | fall_transition | 49 | +6.04 | 6.04 | +20.80 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | cell_rise | 49 | -4.46 | 4.71 | -6.47 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | cell_fall | 49 | -3.82 | 3.82 | -7.29 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | rise_transition | 49 | -6.26 | 6.26 | -6.90 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | fall_transition | 49 | +3.89 | 4.53 | +16.13 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | cell_rise | 49 | -2.72 | 2.72 | -5.56 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | cell_fall | 49 | -0.45 | 1.35 | +6.23 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | rise_transition | 49 | -5.01 | 5.01 | -5.81 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | fall_transition | 49 | -0.58 | 1.44 | +2.77 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | cell_rise | 49 | -3.76 | 3.76 | -6.79 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | cell_fall | 49 | -1.57 | 1.64 | -4.09 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | rise_transition | 49 | -6.15 | 6.15 | -6.86 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | fall_transition | 49 | -1.20 | 1.20 | -2.95 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | cell_rise | 49 | +6.62 | 6.62 | +12.91 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | cell_fall | 49 | -4.49 | 4.49 | -17.94 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | rise_transition | 49 | +15.14 | 15.14 | +35.10 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | fall_transition | 49 | +7.89 | 7.89 | +34.95 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | cell_rise | 49 | +3.50 | 3.50 | +6.86 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | cell_fall | 49 | -4.61 | 4.61 | -9.73 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | rise_transition | 49 | +25.64 | 25.64 | +65.41 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | fall_transition | 49 | -0.61 | 6.19 | +29.85 | 0 | — |
| mux2i_1 | S→Y | negative_unate | cell_rise | 49 | +6.40 | 6.40 | +17.89 | 0 | — |
| mux2i_1 | S→Y | negative_unate | cell_fall | 49 | -6.26 | 6.26 | -18.69 | 0 | — |
| mux2i_1 | S→Y | negative_unate | rise_transition | 49 | +6.46 | 6.46 | +9.63 | 0 | — |
| mux2i_1 | S→Y | negative_unate | fall_transition | 49 | -5.81 | 5.81 | -7.04 | 0 | — |
| mux2i_1 | S→Y | positive_unate | cell_rise | 49 | -1.20 | 1.62 | -25.20 | 0 | — |
| mux2i_1 | S→Y | positive_unate | cell_fall | 49 | +4.83 | 4.83 | +32.17 | 0 | — |
| mux2i_1 | S→Y | positive_unate | rise_transition | 49 | +4.97 | 4.97 | +7.67 | 0 | — |
| mux2i_1 | S→Y | positive_unate | fall_transition | 49 | -3.77 | 3.77 | -5.09 | 0 | — |
| xnor2_1 | A→Y | negative_unate | cell_rise | 49 | -0.45 | 1.06 | -1.85 | 0 | — |
| xnor2_1 | A→Y | negative_unate | cell_fall | 49 | -1.67 | 1.67 | -3.27 | 0 | — |
| xnor2_1 | A→Y | negative_unate | rise_transition | 49 | +2.43 | 2.43 | +6.03 | 0 | — |
| xnor2_1 | A→Y | negative_unate | fall_transition | 49 | -2.06 | 2.06 | -5.08 | 0 | — |
| xnor2_1 | A→Y | positive_unate | cell_rise | 49 | +1.03 | 1.36 | +8.15 | 0 | — |
| xnor2_1 | A→Y | positive_unate | cell_fall | 49 | -1.12 | 1.25 | -2.07 | 0 | — |
| xnor2_1 | A→Y | positive_unate | rise_transition | 49 | -1.90 | 2.32 | -4.32 | 0 | — |
| xnor2_1 | A→Y | positive_unate | fall_transition | 49 | +2.36 | 2.36 | +4.34 | 0 | — |
| xnor2_1 | B→Y | negative_unate | cell_rise | 49 | +1.62 | 1.62 | +2.36 | 0 | — |
| xnor2_1 | B→Y | negative_unate | cell_fall | 49 | -0.62 | 1.65 | -16.65 | 0 | — |
| xnor2_1 | B→Y | negative_unate | rise_transition | 49 | +2.27 | 2.27 | +6.10 | 0 | — |
| xnor2_1 | B→Y | negative_unate | fall_transition | 48 | +1.77 | 1.77 | +4.79 | 1 | +0.91 |
| xnor2_1 | B→Y | positive_unate | cell_rise | 49 | +0.80 | 1.33 | +2.63 | 0 | — |
| xnor2_1 | B→Y | positive_unate | cell_fall | 49 | -0.95 | 1.81 | +5.72 | 0 | — |
| xnor2_1 | B→Y | positive_unate | rise_transition | 49 | -2.14 | 2.41 | -4.41 | 0 | — |
| xnor2_1 | B→Y | positive_unate | fall_transition | 49 | -2.03 | 2.10 | -4.66 | 0 | — |
| fa_1 | A→COUT | positive_unate | cell_rise | 49 | +8.55 | 8.55 | +10.89 | 0 | — |
| fa_1 | A→COUT | positive_unate | cell_fall | 49 | +5.32 | 5.32 | +8.00 | 0 | — |
| fa_1 | A→COUT | positive_unate | rise_transition | 49 | +9.02 | 9.02 | +14.47 | 0 | — |
| fa_1 | A→COUT | positive_unate | fall_transition | 49 | +5.12 | 5.12 | +11.75 | 0 | — |
| fa_1 | B→COUT | positive_unate | cell_rise | 49 | +9.00 | 9.00 | +23.06 | 0 | — |
| fa_1 | B→COUT | positive_unate | cell_fall | 49 | +5.25 | 5.25 | +7.67 | 0 | — |
| fa_1 | B→COUT | positive_unate | rise_transition | 49 | +8.03 | 8.03 | +14.93 | 0 | — |
| fa_1 | B→COUT | positive_unate | fall_transition | 49 | +6.91 | 6.91 | +11.92 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | cell_rise | 49 | +7.47 | 7.47 | +13.58 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | cell_fall | 49 | +4.40 | 4.40 | +6.75 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | rise_transition | 49 | +7.24 | 7.24 | +8.61 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | fall_transition | 49 | +10.65 | 10.65 | +14.91 | 0 | — |
| fa_1 | A→SUM | positive_unate | cell_rise | 49 | +9.84 | 9.84 | +12.86 | 0 | — |
| fa_1 | A→SUM | positive_unate | cell_fall | 49 | +3.59 | 3.59 | +5.10 | 0 | — |
| fa_1 | A→SUM | positive_unate | rise_transition | 49 | +8.52 | 8.52 | +15.51 | 0 | — |
| fa_1 | A→SUM | positive_unate | fall_transition | 49 | +3.90 | 4.10 | +13.33 | 0 | — |
| fa_1 | A→SUM | negative_unate | cell_rise | 49 | +9.78 | 9.78 | +12.37 | 0 | — |
| fa_1 | A→SUM | negative_unate | cell_fall | 49 | +3.89 | 3.89 | +5.63 | 0 | — |
| fa_1 | A→SUM | negative_unate | rise_transition | 49 | +10.81 | 10.81 | +28.30 | 0 | — |
| fa_1 | A→SUM | negative_unate | fall_transition | 49 | +9.88 | 9.88 | +12.68 | 0 | — |
| fa_1 | B→SUM | positive_unate | cell_rise | 49 | +10.56 | 10.56 | +14.57 | 0 | — |
| fa_1 | B→SUM | positive_unate | cell_fall | 49 | +4.14 | 4.14 | +6.37 | 0 | — |
| fa_1 | B→SUM | positive_unate | rise_transition | 49 | +8.61 | 8.61 | +14.31 | 0 | — |
| fa_1 | B→SUM | positive_unate | fall_transition | 49 | +3.88 | 4.08 | +13.36 | 0 | — |
| fa_1 | B→SUM | negative_unate | cell_rise | 49 | +10.18 | 10.18 | +12.86 | 0 | — |
| fa_1 | B→SUM | negative_unate | cell_fall | 49 | +2.21 | 2.21 | +4.43 | 0 | — |
| fa_1 | B→SUM | negative_unate | rise_transition | 49 | +7.94 | 7.94 | +11.52 | 0 | — |
| fa_1 | B→SUM | negative_unate | fall_transition | 49 | +6.41 | 6.41 | +11.55 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | cell_rise | 49 | +11.85 | 11.85 | +18.11 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | cell_fall | 49 | +5.09 | 5.09 | +7.77 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | rise_transition | 49 | +8.64 | 8.64 | +14.50 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | fall_transition | 49 | +3.61 | 4.09 | +13.84 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | cell_rise | 49 | +9.44 | 9.44 | +11.96 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | cell_fall | 49 | +3.17 | 3.17 | +5.04 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | rise_transition | 49 | +8.60 | 8.60 | +16.90 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | fall_transition | 49 | +1.45 | 4.45 | +11.20 | 0 | — |
| clkinv_8 | A→Y | negative_unate | cell_rise | 47 | -9.60 | 9.60 | -17.46 | 2 | -2.79 |
| clkinv_8 | A→Y | negative_unate | cell_fall | 49 | -8.34 | 8.34 | -13.60 | 0 | — |
| clkinv_8 | A→Y | negative_unate | rise_transition | 42 | -10.51 | 10.51 | -19.92 | 7 | -2.34 |
| clkinv_8 | A→Y | negative_unate | fall_transition | 41 | -9.46 | 9.46 | -16.95 | 8 | -1.72 |
| nand2_1 | A→Y | negative_unate | cell_rise | 49 | +16.88 | 16.88 | +39.50 | 0 | — |
| nand2_1 | A→Y | negative_unate | cell_fall | 49 | +4.10 | 4.33 | -29.58 | 0 | — |
| nand2_1 | A→Y | negative_unate | rise_transition | 47 | +16.79 | 16.79 | +27.98 | 2 | +5.52 |
| nand2_1 | A→Y | negative_unate | fall_transition | 47 | +5.45 | 5.45 | +14.29 | 2 | +3.10 |
| nand2_1 | B→Y | negative_unate | cell_rise | 49 | +17.27 | 17.27 | +30.85 | 0 | — |
| nand2_1 | B→Y | negative_unate | cell_fall | 49 | +2.80 | 3.63 | -32.82 | 0 | — |
| nand2_1 | B→Y | negative_unate | rise_transition | 49 | +18.22 | 18.22 | +28.20 | 0 | — |
| nand2_1 | B→Y | negative_unate | fall_transition | 46 | +5.07 | 5.07 | +14.36 | 3 | +3.09 |
| buf_1 | A→X | positive_unate | cell_rise | 49 | +7.91 | 7.91 | +11.60 | 0 | — |
| buf_1 | A→X | positive_unate | cell_fall | 49 | +6.46 | 6.46 | +10.85 | 0 | — |
| buf_1 | A→X | positive_unate | rise_transition | 49 | +9.48 | 9.48 | +12.38 | 0 | — |
| buf_1 | A→X | positive_unate | fall_transition | 45 | +0.70 | 1.19 | +6.93 | 4 | +1.35 |
