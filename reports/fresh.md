# Fresh tables against the kit's at tt_100C_1v80

Generator: udagecheck/reports/fresh.py (fresh_report). Run (text and figures): 2026-12-21 17:01 UTC, commit 023458d9f400, 'udagecheck fresh-report --corner tt_100C_1v80 --out reports/fresh.md --signoff-report build/signoff/reference/report.json sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1'.
Ours: build/char/tt_100C_1v80/*.json (ngspice on the extracted netlists); kit: sky130_fd_sc_hd__tt_100C_1v80.lib; compared on the kit's index_1 × index_2 points.
Error = (ours − kit) / kit on entries with |kit| ≥ 20 ps; entries under 20 ps are given in ps.

signoff's figure kit_median_error_tt_100C_1v80_extracted_pct = 5.62 % (bar: at most 10 %, margin 4.38 points), from build/signoff/reference/report.json (signoff 1.6c, verdict PARTIAL, file time 2026-12-21 17:01 UTC; it judged build/lib/tt_100C_1v80.lib, sha256 be927440b8c7).
Over all 5440 entries at or above 20 ps here: median |error| 5.58 %, signed median +2.13 %, largest -106.61 %; 48 entries under 20 ps, largest there +25.66 ps.

![delays](fresh_delay_hist.png)

reports/fresh_delay_hist.png, delays: 2744 entries of 8 cells, 2735 with |kit| ≥ 20 ps in 2.5 % bins from −30 to +30 % (hatched: the open bins beyond), 9 under 20 ps in 2 ps bins from −10 to +10 ps (right).

![transitions](fresh_transition_hist.png)

reports/fresh_transition_hist.png, transitions: 2744 entries of 8 cells, 2705 with |kit| ≥ 20 ps in 2.5 % bins from −30 to +30 % (hatched: the open bins beyond), 39 under 20 ps in 2 ps bins from −10 to +10 ps (right).

Per cell and table (all arcs of the cell):

| cell | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |
|---|---|---|---|---|---|---|---|
| nor3_4 | cell_rise | 147 | -10.41 | 10.41 | -13.90 | 0 | — |
| nor3_4 | cell_fall | 140 | -2.28 | 5.17 | -106.61 | 7 | +25.66 |
| nor3_4 | rise_transition | 147 | -11.20 | 11.20 | -15.02 | 0 | — |
| nor3_4 | fall_transition | 135 | -8.79 | 8.79 | -20.12 | 12 | -3.30 |
| a22oi_2 | cell_rise | 196 | -3.70 | 4.16 | -6.79 | 0 | — |
| a22oi_2 | cell_fall | 196 | -2.15 | 2.33 | -7.29 | 0 | — |
| a22oi_2 | rise_transition | 196 | -5.72 | 5.72 | -6.89 | 0 | — |
| a22oi_2 | fall_transition | 196 | -0.33 | 2.49 | +20.75 | 0 | — |
| mux2i_1 | cell_rise | 196 | +5.77 | 6.10 | -25.24 | 0 | — |
| mux2i_1 | cell_fall | 196 | -4.44 | 4.95 | +32.24 | 0 | — |
| mux2i_1 | rise_transition | 196 | +7.49 | 7.49 | +65.41 | 0 | — |
| mux2i_1 | fall_transition | 196 | -3.02 | 4.65 | +34.91 | 0 | — |
| xnor2_1 | cell_rise | 196 | +1.11 | 1.47 | +8.18 | 0 | — |
| xnor2_1 | cell_fall | 196 | -1.33 | 1.53 | -16.74 | 0 | — |
| xnor2_1 | rise_transition | 196 | +1.23 | 2.41 | +6.11 | 0 | — |
| xnor2_1 | fall_transition | 195 | -0.45 | 2.04 | -5.11 | 1 | +0.91 |
| fa_1 | cell_rise | 441 | +9.62 | 9.62 | +23.06 | 0 | — |
| fa_1 | cell_fall | 441 | +3.76 | 3.76 | +8.01 | 0 | — |
| fa_1 | rise_transition | 441 | +8.27 | 8.27 | +26.60 | 0 | — |
| fa_1 | fall_transition | 441 | +5.60 | 5.60 | +14.77 | 0 | — |
| clkinv_8 | cell_rise | 47 | -9.59 | 9.59 | -17.45 | 2 | -2.78 |
| clkinv_8 | cell_fall | 49 | -8.34 | 8.34 | -13.58 | 0 | — |
| clkinv_8 | rise_transition | 42 | -10.51 | 10.51 | -19.91 | 7 | -2.34 |
| clkinv_8 | fall_transition | 41 | -9.46 | 9.46 | -16.95 | 8 | -1.73 |
| nand2_1 | cell_rise | 98 | +17.03 | 17.03 | +39.50 | 0 | — |
| nand2_1 | cell_fall | 98 | +3.65 | 4.00 | -32.82 | 0 | — |
| nand2_1 | rise_transition | 96 | +17.59 | 17.59 | +28.21 | 2 | +5.52 |
| nand2_1 | fall_transition | 93 | +5.25 | 5.25 | +14.37 | 5 | +3.10 |
| buf_1 | cell_rise | 49 | +7.89 | 7.89 | +11.61 | 0 | — |
| buf_1 | cell_fall | 49 | +6.48 | 6.48 | +10.86 | 0 | — |
| buf_1 | rise_transition | 49 | +9.49 | 9.49 | +12.37 | 0 | — |
| buf_1 | fall_transition | 45 | +0.65 | 1.17 | +6.24 | 4 | +1.34 |

Per arc:

| cell | arc | sense | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |
|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | A→Y | negative_unate | cell_rise | 49 | -10.66 | 10.66 | -13.76 | 0 | — |
| nor3_4 | A→Y | negative_unate | cell_fall | 48 | -0.44 | 3.97 | +49.27 | 1 | -0.52 |
| nor3_4 | A→Y | negative_unate | rise_transition | 49 | -11.35 | 11.35 | -15.02 | 0 | — |
| nor3_4 | A→Y | negative_unate | fall_transition | 49 | -13.54 | 13.54 | -20.12 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_rise | 49 | -10.45 | 10.45 | -13.20 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_fall | 47 | -2.11 | 4.72 | +71.36 | 2 | +24.52 |
| nor3_4 | B→Y | negative_unate | rise_transition | 49 | -11.33 | 11.33 | -14.59 | 0 | — |
| nor3_4 | B→Y | negative_unate | fall_transition | 45 | -8.63 | 8.63 | -15.34 | 4 | -3.30 |
| nor3_4 | C→Y | negative_unate | cell_rise | 49 | -10.33 | 10.33 | -13.90 | 0 | — |
| nor3_4 | C→Y | negative_unate | cell_fall | 45 | -5.89 | 7.58 | -106.61 | 4 | +25.66 |
| nor3_4 | C→Y | negative_unate | rise_transition | 49 | -11.15 | 11.15 | -14.98 | 0 | — |
| nor3_4 | C→Y | negative_unate | fall_transition | 41 | -5.63 | 5.63 | -14.32 | 8 | -1.50 |
| a22oi_2 | A1→Y | negative_unate | cell_rise | 49 | -4.17 | 4.74 | +5.80 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | cell_fall | 49 | -2.64 | 2.64 | -6.94 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | rise_transition | 49 | -5.61 | 5.61 | -6.17 | 0 | — |
| a22oi_2 | A1→Y | negative_unate | fall_transition | 49 | +6.02 | 6.02 | +20.75 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | cell_rise | 49 | -4.46 | 4.71 | -6.46 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | cell_fall | 49 | -3.81 | 3.81 | -7.29 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | rise_transition | 49 | -6.26 | 6.26 | -6.89 | 0 | — |
| a22oi_2 | A2→Y | negative_unate | fall_transition | 49 | +3.84 | 4.49 | +16.05 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | cell_rise | 49 | -2.72 | 2.72 | -5.56 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | cell_fall | 49 | -0.46 | 1.31 | +5.65 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | rise_transition | 49 | -5.01 | 5.01 | -5.81 | 0 | — |
| a22oi_2 | B1→Y | negative_unate | fall_transition | 49 | -0.62 | 1.40 | -2.77 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | cell_rise | 49 | -3.76 | 3.76 | -6.79 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | cell_fall | 49 | -1.58 | 1.58 | -4.10 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | rise_transition | 49 | -6.15 | 6.15 | -6.85 | 0 | — |
| a22oi_2 | B2→Y | negative_unate | fall_transition | 49 | -1.27 | 1.27 | -2.98 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | cell_rise | 49 | +6.62 | 6.62 | +12.93 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | cell_fall | 49 | -4.45 | 4.45 | -17.89 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | rise_transition | 49 | +15.14 | 15.14 | +35.09 | 0 | — |
| mux2i_1 | A0→Y | negative_unate | fall_transition | 49 | +7.87 | 7.87 | +34.91 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | cell_rise | 49 | +3.50 | 3.50 | +6.87 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | cell_fall | 49 | -4.59 | 4.59 | -9.69 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | rise_transition | 49 | +25.65 | 25.65 | +65.41 | 0 | — |
| mux2i_1 | A1→Y | negative_unate | fall_transition | 49 | -0.62 | 6.19 | +29.81 | 0 | — |
| mux2i_1 | S→Y | negative_unate | cell_rise | 49 | +6.42 | 6.42 | +17.90 | 0 | — |
| mux2i_1 | S→Y | negative_unate | cell_fall | 49 | -6.26 | 6.26 | -18.65 | 0 | — |
| mux2i_1 | S→Y | negative_unate | rise_transition | 49 | +6.46 | 6.46 | +9.63 | 0 | — |
| mux2i_1 | S→Y | negative_unate | fall_transition | 49 | -5.84 | 5.84 | -7.02 | 0 | — |
| mux2i_1 | S→Y | positive_unate | cell_rise | 49 | -1.20 | 1.63 | -25.24 | 0 | — |
| mux2i_1 | S→Y | positive_unate | cell_fall | 49 | +4.83 | 4.83 | +32.24 | 0 | — |
| mux2i_1 | S→Y | positive_unate | rise_transition | 49 | +4.97 | 4.97 | +7.68 | 0 | — |
| mux2i_1 | S→Y | positive_unate | fall_transition | 49 | -3.85 | 3.85 | -5.07 | 0 | — |
| xnor2_1 | A→Y | negative_unate | cell_rise | 49 | -0.45 | 1.07 | -1.84 | 0 | — |
| xnor2_1 | A→Y | negative_unate | cell_fall | 49 | -1.67 | 1.67 | -3.25 | 0 | — |
| xnor2_1 | A→Y | negative_unate | rise_transition | 49 | +2.43 | 2.43 | +6.04 | 0 | — |
| xnor2_1 | A→Y | negative_unate | fall_transition | 49 | -2.06 | 2.06 | -5.11 | 0 | — |
| xnor2_1 | A→Y | positive_unate | cell_rise | 49 | +1.01 | 1.35 | +8.18 | 0 | — |
| xnor2_1 | A→Y | positive_unate | cell_fall | 49 | -1.12 | 1.24 | -2.06 | 0 | — |
| xnor2_1 | A→Y | positive_unate | rise_transition | 49 | -1.94 | 2.56 | -4.30 | 0 | — |
| xnor2_1 | A→Y | positive_unate | fall_transition | 49 | +2.30 | 2.30 | +4.16 | 0 | — |
| xnor2_1 | B→Y | negative_unate | cell_rise | 49 | +1.63 | 1.63 | +2.37 | 0 | — |
| xnor2_1 | B→Y | negative_unate | cell_fall | 49 | -0.63 | 1.65 | -16.74 | 0 | — |
| xnor2_1 | B→Y | negative_unate | rise_transition | 49 | +2.28 | 2.28 | +6.11 | 0 | — |
| xnor2_1 | B→Y | negative_unate | fall_transition | 48 | +1.78 | 1.78 | +4.78 | 1 | +0.91 |
| xnor2_1 | B→Y | positive_unate | cell_rise | 49 | +0.78 | 1.38 | +2.63 | 0 | — |
| xnor2_1 | B→Y | positive_unate | cell_fall | 49 | -0.95 | 1.80 | +5.73 | 0 | — |
| xnor2_1 | B→Y | positive_unate | rise_transition | 49 | -2.12 | 2.43 | -4.40 | 0 | — |
| xnor2_1 | B→Y | positive_unate | fall_transition | 49 | -2.06 | 2.06 | -4.67 | 0 | — |
| fa_1 | A→COUT | positive_unate | cell_rise | 49 | +8.54 | 8.54 | +10.89 | 0 | — |
| fa_1 | A→COUT | positive_unate | cell_fall | 49 | +5.32 | 5.32 | +8.01 | 0 | — |
| fa_1 | A→COUT | positive_unate | rise_transition | 49 | +9.00 | 9.00 | +14.48 | 0 | — |
| fa_1 | A→COUT | positive_unate | fall_transition | 49 | +5.11 | 5.11 | +11.76 | 0 | — |
| fa_1 | B→COUT | positive_unate | cell_rise | 49 | +9.00 | 9.00 | +23.06 | 0 | — |
| fa_1 | B→COUT | positive_unate | cell_fall | 49 | +5.25 | 5.25 | +7.67 | 0 | — |
| fa_1 | B→COUT | positive_unate | rise_transition | 49 | +8.05 | 8.05 | +13.81 | 0 | — |
| fa_1 | B→COUT | positive_unate | fall_transition | 49 | +6.86 | 6.86 | +11.89 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | cell_rise | 49 | +7.46 | 7.46 | +13.59 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | cell_fall | 49 | +4.41 | 4.41 | +6.75 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | rise_transition | 49 | +7.25 | 7.25 | +8.57 | 0 | — |
| fa_1 | CIN→COUT | positive_unate | fall_transition | 49 | +10.66 | 10.66 | +14.77 | 0 | — |
| fa_1 | A→SUM | positive_unate | cell_rise | 49 | +9.82 | 9.82 | +12.86 | 0 | — |
| fa_1 | A→SUM | positive_unate | cell_fall | 49 | +3.59 | 3.59 | +5.11 | 0 | — |
| fa_1 | A→SUM | positive_unate | rise_transition | 49 | +8.52 | 8.52 | +15.47 | 0 | — |
| fa_1 | A→SUM | positive_unate | fall_transition | 49 | +3.93 | 4.10 | +13.32 | 0 | — |
| fa_1 | A→SUM | negative_unate | cell_rise | 49 | +9.78 | 9.78 | +12.37 | 0 | — |
| fa_1 | A→SUM | negative_unate | cell_fall | 49 | +3.89 | 3.89 | +5.64 | 0 | — |
| fa_1 | A→SUM | negative_unate | rise_transition | 49 | +10.83 | 10.83 | +26.60 | 0 | — |
| fa_1 | A→SUM | negative_unate | fall_transition | 49 | +9.91 | 9.91 | +12.59 | 0 | — |
| fa_1 | B→SUM | positive_unate | cell_rise | 49 | +10.55 | 10.55 | +14.57 | 0 | — |
| fa_1 | B→SUM | positive_unate | cell_fall | 49 | +4.15 | 4.15 | +6.38 | 0 | — |
| fa_1 | B→SUM | positive_unate | rise_transition | 49 | +8.62 | 8.62 | +14.28 | 0 | — |
| fa_1 | B→SUM | positive_unate | fall_transition | 49 | +3.92 | 4.08 | +13.38 | 0 | — |
| fa_1 | B→SUM | negative_unate | cell_rise | 49 | +10.19 | 10.19 | +12.86 | 0 | — |
| fa_1 | B→SUM | negative_unate | cell_fall | 49 | +2.20 | 2.20 | +4.41 | 0 | — |
| fa_1 | B→SUM | negative_unate | rise_transition | 49 | +7.90 | 7.90 | +10.84 | 0 | — |
| fa_1 | B→SUM | negative_unate | fall_transition | 49 | +6.40 | 6.40 | +11.31 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | cell_rise | 49 | +11.86 | 11.86 | +18.11 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | cell_fall | 49 | +5.09 | 5.09 | +7.77 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | rise_transition | 49 | +8.62 | 8.62 | +14.50 | 0 | — |
| fa_1 | CIN→SUM | positive_unate | fall_transition | 49 | +3.64 | 4.10 | +13.85 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | cell_rise | 49 | +9.44 | 9.44 | +11.96 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | cell_fall | 49 | +3.17 | 3.17 | +5.03 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | rise_transition | 49 | +8.48 | 8.48 | +14.68 | 0 | — |
| fa_1 | CIN→SUM | negative_unate | fall_transition | 49 | +1.36 | 4.41 | +11.07 | 0 | — |
| clkinv_8 | A→Y | negative_unate | cell_rise | 47 | -9.59 | 9.59 | -17.45 | 2 | -2.78 |
| clkinv_8 | A→Y | negative_unate | cell_fall | 49 | -8.34 | 8.34 | -13.58 | 0 | — |
| clkinv_8 | A→Y | negative_unate | rise_transition | 42 | -10.51 | 10.51 | -19.91 | 7 | -2.34 |
| clkinv_8 | A→Y | negative_unate | fall_transition | 41 | -9.46 | 9.46 | -16.95 | 8 | -1.73 |
| nand2_1 | A→Y | negative_unate | cell_rise | 49 | +16.88 | 16.88 | +39.50 | 0 | — |
| nand2_1 | A→Y | negative_unate | cell_fall | 49 | +4.11 | 4.35 | -29.58 | 0 | — |
| nand2_1 | A→Y | negative_unate | rise_transition | 47 | +16.81 | 16.81 | +28.02 | 2 | +5.52 |
| nand2_1 | A→Y | negative_unate | fall_transition | 47 | +5.46 | 5.46 | +14.29 | 2 | +3.10 |
| nand2_1 | B→Y | negative_unate | cell_rise | 49 | +17.30 | 17.30 | +30.87 | 0 | — |
| nand2_1 | B→Y | negative_unate | cell_fall | 49 | +2.80 | 3.63 | -32.82 | 0 | — |
| nand2_1 | B→Y | negative_unate | rise_transition | 49 | +18.23 | 18.23 | +28.21 | 0 | — |
| nand2_1 | B→Y | negative_unate | fall_transition | 46 | +5.06 | 5.06 | +14.37 | 3 | +3.09 |
| buf_1 | A→X | positive_unate | cell_rise | 49 | +7.89 | 7.89 | +11.61 | 0 | — |
| buf_1 | A→X | positive_unate | cell_fall | 49 | +6.48 | 6.48 | +10.86 | 0 | — |
| buf_1 | A→X | positive_unate | rise_transition | 49 | +9.49 | 9.49 | +12.37 | 0 | — |
| buf_1 | A→X | positive_unate | fall_transition | 45 | +0.65 | 1.17 | +6.24 | 4 | +1.34 |
