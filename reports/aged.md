# Aged tables against signoff's ngspice runs between grid points

Between grid points, the aged tables (tt_100C_1v80_aged) differ from signoff's own ngspice runs by a median of 0.42 % and by 4.01 % at most, over 112 points. The fresh tables (tt_100C_1v80) differ by a median of 0.57 % and by 2.76 % at most, over 112 points. signoff judges each point against its own bound (5 % or 2 ps), and this report adds no judgement of its own.

## The signoff run

The figures come from the arcs check of this signoff run. The report is written only while both libraries are the ones that signoff judged.

| field | value |
|---|---|
| report | build/signoff/arcs/report.json |
| signoff version | 1.6c |
| verdict | PARTIAL |
| file time | 2026-12-21 17:02 UTC |
| sha256 of build/lib/tt_100C_1v80.lib | be927440b8c753a481076d70572d75badc05829aacba0d99c8fd66719521de54 |
| sha256 of build/lib/tt_100C_1v80_aged.lib | 16acd5cb2613051936d3cf8f1a94a741fad47bea3995efcc2894fbcb52157aef |

Generator: udagecheck/reports/aged.py. Run (text and figures): 2026-12-21 17:28 UTC, commit b97c0f24e6ec, 'python -m udagecheck.reports.aged --signoff-report build/signoff/arcs/report.json --out reports/aged.md'.

The aged library: profile profiles/automotive_125C_10y.toml (sha256 8c13969ad3f6a99e1b3d5adcef234839da78b1de609909b14602bc4ed3060487), stress_condition gate_low; NBTI: every pMOS; PBTI: every nMOS, by the profile's [pbti.trapping], [pbti.interface] and [pbti.oxide] tables.

## How the errors are taken

signoff simulates each delay and slew table at one grid point, at one point between grid points that the table never held, and at any sharp bend. Only the between points enter the figures below, because they show what interpolation in the table costs. The 224 grid items and 0 bend items were left aside, and so were 38 capacitance items, which are not table points.

Where ngspice gives two values for a point (one per side state), the error is taken against the larger one, because signoff judges the slowest side state. The error in ps is the table's value less that ngspice value, and the error in % is the error in ps over the magnitude of the ngspice value.

## Figures per corner

| figure | tt_100C_1v80 (fresh) | tt_100C_1v80_aged (aged) |
|---|---|---|
| between points | 112 | 112 |
| median abs error, ps | 0.93 | 1.41 |
| median abs error, % | 0.57 | 0.42 |
| largest abs error, ps | 20.56 | 13.67 |
| largest abs error, % | 2.76 | 4.01 |
| item with the largest abs % | `sky130_fd_sc_hd__a22oi_2/tt_100C_1v80/delay/A2-Y/fall/between` | `sky130_fd_sc_hd__mux2i_1/tt_100C_1v80_aged/delay/S-Y~neg/fall/between` |
| its error, ps | -4.50 | -4.76 |
| its error, % | -2.76 | -4.01 |
| failed by signoff | 0 | 0 |

Per corner and table kind:

| corner | table | points | median abs ps | median abs % | largest abs ps | largest abs % | item with the largest abs % | its error, ps | its error, % |
|---|---|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | delay | 56 | 1.20 | 0.49 | 20.56 | 2.76 | `sky130_fd_sc_hd__a22oi_2/tt_100C_1v80/delay/A2-Y/fall/between` | -4.50 | -2.76 |
| tt_100C_1v80 | slew | 56 | 0.75 | 0.59 | 6.00 | 1.91 | `sky130_fd_sc_hd__fa_1/tt_100C_1v80/slew/B-SUM~pos/fall/between` | -2.27 | -1.91 |
| tt_100C_1v80_aged | delay | 56 | 1.99 | 0.55 | 11.03 | 4.01 | `sky130_fd_sc_hd__mux2i_1/tt_100C_1v80_aged/delay/S-Y~neg/fall/between` | -4.76 | -4.01 |
| tt_100C_1v80_aged | slew | 56 | 0.89 | 0.37 | 13.67 | 2.56 | `sky130_fd_sc_hd__clkinv_8/tt_100C_1v80_aged/slew/A-Y/rise/between` | -2.84 | -2.56 |

## Histograms

Each figure shows the between-point errors in % of one table kind, the fresh corner on the left and the aged one on the right, stacked per cell. The bins are 0.5 % wide from −5 % to +5 %, and the hatched bins at each end hold every point beyond.

![delay tables between grid points](aged_delay_hist.png)

![slew tables between grid points](aged_slew_hist.png)
