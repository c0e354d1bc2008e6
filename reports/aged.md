# Aged tables against signoff's ngspice runs between grid points

Between grid points, the aged tables (tt_100C_1v80_aged) differ from signoff's own ngspice runs by a median of 0.40 % and by 4.13 % at most, over 112 points. The fresh tables (tt_100C_1v80) differ by a median of 0.52 % and by 2.76 % at most, over 112 points. signoff judges each point against its own bound (5 % or 2 ps), and this report adds no judgement of its own.

## The signoff run

The figures come from the arcs check of this signoff run. The report is written only while both libraries are the ones that signoff judged.

| field | value |
|---|---|
| report | build/signoff/arcs/report.json |
| signoff version | 1.6c |
| verdict | PARTIAL |
| file time | 2026-12-21 06:08 UTC |
| sha256 of build/lib/tt_100C_1v80.lib | dc084f0900ba0977754c5d8000fad754658d168805eef9c39623785e9dc9d996 |
| sha256 of build/lib/tt_100C_1v80_aged.lib | 918dc5b31e665460bfe9d663d96b53d8db167e3db8056d263501d55b90a75ba0 |

Generator: udagecheck/aged_report.py. Run (text and figures): 2026-12-21 06:08 UTC, commit 9b61c6e8341c, 'python -m udagecheck.aged_report --signoff-report build/signoff/arcs/report.json --out reports/aged.md'.

## How the errors are taken

signoff simulates each delay and slew table at one grid point, at one point between grid points that the table never held, and at any sharp bend. Only the between points enter the figures below, because they show what interpolation in the table costs. The 224 grid items and 0 bend items were left aside, and so were 38 capacitance items, which are not table points.

Where ngspice gives two values for a point (one per side state), the error is taken against the larger one, because signoff judges the slowest side state. The error in ps is the table's value less that ngspice value, and the error in % is the error in ps over the magnitude of the ngspice value.

## Figures per corner

| figure | tt_100C_1v80 (fresh) | tt_100C_1v80_aged (aged) |
|---|---|---|
| between points | 112 | 112 |
| median abs error, ps | 0.87 | 1.35 |
| median abs error, % | 0.52 | 0.40 |
| largest abs error, ps | 12.51 | 13.78 |
| largest abs error, % | 2.76 | 4.13 |
| item with the largest abs % | `sky130_fd_sc_hd__a22oi_2/tt_100C_1v80/delay/A2-Y/fall/between` | `sky130_fd_sc_hd__mux2i_1/tt_100C_1v80_aged/delay/S-Y~neg/fall/between` |
| its error, ps | -4.50 | -4.69 |
| its error, % | -2.76 | -4.13 |
| failed by signoff | 0 | 0 |

Per corner and table kind:

| corner | table | points | median abs ps | median abs % | largest abs ps | largest abs % | item with the largest abs % | its error, ps | its error, % |
|---|---|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | delay | 56 | 1.20 | 0.48 | 12.51 | 2.76 | `sky130_fd_sc_hd__a22oi_2/tt_100C_1v80/delay/A2-Y/fall/between` | -4.50 | -2.76 |
| tt_100C_1v80 | slew | 56 | 0.72 | 0.58 | 4.34 | 1.91 | `sky130_fd_sc_hd__fa_1/tt_100C_1v80/slew/B-SUM~pos/fall/between` | -2.27 | -1.91 |
| tt_100C_1v80_aged | delay | 56 | 1.99 | 0.55 | 10.89 | 4.13 | `sky130_fd_sc_hd__mux2i_1/tt_100C_1v80_aged/delay/S-Y~neg/fall/between` | -4.69 | -4.13 |
| tt_100C_1v80_aged | slew | 56 | 0.86 | 0.36 | 13.78 | 2.70 | `sky130_fd_sc_hd__clkinv_8/tt_100C_1v80_aged/slew/A-Y/rise/between` | -2.99 | -2.70 |

## Histograms

Each figure shows the between-point errors in % of one table kind, the fresh corner on the left and the aged one on the right, stacked per cell. The bins are 0.5 % wide from −5 % to +5 %, and the hatched bins at each end hold every point beyond.

![delay tables between grid points](aged_delay_hist.png)

![slew tables between grid points](aged_slew_hist.png)
