# Fresh tables against the kit's at tt_100C_1v80

Run: 2026-12-19 19:09 UTC, commit 4d05419898ff, 'udagecheck fresh-report --corner tt_100C_1v80 --out reports/fresh.md --signoff-report build/signoff/reference/report.json sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_4'. Ours: build/char/tt_100C_1v80/*.json (ngspice on the extracted netlists); kit: sky130_fd_sc_hd__tt_100C_1v80.lib, same grid.
Error = (ours − kit) / kit on entries with |kit| ≥ 20 ps; entries under 20 ps are given in ps.

signoff's figure kit_median_error_tt_100C_1v80_extracted_pct = 9.83 % (bar: at most 10 %, margin 0.17 points), from build/signoff/reference/report.json.
Over all 748 entries at or above 20 ps here: median |error| 9.82 %, signed median -9.37 %.

| cell | arc | sense | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |
|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A→Y | negative_unate | cell_rise | 47 | -9.61 | 9.61 | -17.46 | 2 | -2.79 |
| clkinv_8 | A→Y | negative_unate | cell_fall | 49 | -8.35 | 8.35 | -13.60 | 0 | — |
| clkinv_8 | A→Y | negative_unate | rise_transition | 42 | -10.48 | 10.48 | -19.92 | 7 | -2.34 |
| clkinv_8 | A→Y | negative_unate | fall_transition | 41 | -9.43 | 9.43 | -16.95 | 8 | -1.71 |
| nor3_4 | A→Y | negative_unate | cell_rise | 49 | -14.19 | 14.19 | -22.07 | 0 | — |
| nor3_4 | A→Y | negative_unate | cell_fall | 48 | -0.51 | 4.00 | +49.17 | 1 | -0.54 |
| nor3_4 | A→Y | negative_unate | rise_transition | 49 | -11.29 | 11.29 | -15.03 | 0 | — |
| nor3_4 | A→Y | negative_unate | fall_transition | 49 | -13.15 | 13.15 | -20.00 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_rise | 49 | -12.51 | 12.51 | -16.72 | 0 | — |
| nor3_4 | B→Y | negative_unate | cell_fall | 47 | -2.12 | 4.79 | +71.20 | 2 | +24.44 |
| nor3_4 | B→Y | negative_unate | rise_transition | 49 | -11.34 | 11.34 | -14.60 | 0 | — |
| nor3_4 | B→Y | negative_unate | fall_transition | 45 | -8.30 | 8.30 | -15.25 | 4 | -3.27 |
| nor3_4 | C→Y | negative_unate | cell_rise | 49 | -10.35 | 10.35 | -13.90 | 0 | — |
| nor3_4 | C→Y | negative_unate | cell_fall | 45 | -5.90 | 7.65 | -106.56 | 4 | +25.63 |
| nor3_4 | C→Y | negative_unate | rise_transition | 49 | -11.15 | 11.15 | -14.99 | 0 | — |
| nor3_4 | C→Y | negative_unate | fall_transition | 41 | -5.34 | 5.34 | -14.32 | 8 | -1.49 |
