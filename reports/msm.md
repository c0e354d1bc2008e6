# Measure–stress–measure cross-check

Run: 2026-12-21 17:07 UTC, commit 023458d9f400, 'python -m udagecheck.findings.msm --out reports/msm.md sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__a22oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1'.

The aged netlists: profile profiles/automotive_125C_10y.toml (sha256 8c13969ad3f6a99e1b3d5adcef234839da78b1de609909b14602bc4ed3060487), stress_condition gate_low; NBTI: every pMOS; PBTI: every nMOS, by the profile's [pbti.trapping], [pbti.interface] and [pbti.oxide] tables. The cross-check reads back the pfet shifts only.

Eq. (2.6) of "Advanced Characterization of the Bias Temperature Instability", sec. 2.1.1, reads the shifts of the aged cells (40.229, 44.133 mV) back within 0.703 mV on each of the 3 pfet devices of the cells. Over the whole sweep 3 of 66 points are listed, the first at 100 mV. The largest miss is 9.266 mV (pfet_01v8_hvt w=1 l=0.15 at 100 mV), and every point has a real root. Because each shift is applied as in the aged netlists, by a DC source in series with the gate, a miss is an error of the quadratic method and not of the aged tables.

## Method

Every distinct pfet (model, w, l) of the cells is run in ngspice at the fresh corner tt_100C_1v80 (100 °C), with |VD| = 0.1 V and the source and bulk at 0 V. The gate is swept in 1 mV steps. VTH0 is the gate voltage at which the current is I_TH = 100 nA·w/l, linear in log(ID) between the sweep's points. The parabola of eq. (2.1) is fitted by least squares over |VG| from |VTH0| − 100 mV to |VTH0| + 50 mV, which holds every shifted operating point up to 100 mV. The drain current of the shifted device is then taken at VG = VTH0, and eq. (2.6) turns it back into a shift, the root nearest zero. Each device takes the shifts of the aged cells and 5 to 100 mV in 5 mV steps. Gate voltages are the pfet's own signed ones, and currents are magnitudes. In that frame the root of eq. (2.6) is the shift itself.

## Devices

The vertex is given as its distance from VTH0 toward the off state (in |VG|, below |VTH0|). A shifted point whose operating point lies past the vertex can have no real root. The direct current at VTH0 is a second simulation of the criterion, at the fitted VTH0 with no shift.

| device | instances | VTH0, mV | I_TH, nA | ID at VTH0, nA | fit points | rms residual, nA | rms / I_TH | vertex, mV from VTH0 | a, A/V² | b, A/V | c, A |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8_hvt w=0.42 l=0.15 | fa_1 (12) | -701.550 | 280.00 | 280.00 | 150 | 1.500 | 0.536% | 126.0 | 1.327918e-05 | 1.528675e-05 | 4.470428e-06 |
| pfet_01v8_hvt w=0.79 l=0.15 | buf_1 (2) | -696.685 | 526.67 | 526.67 | 150 | 3.030 | 0.575% | 125.2 | 2.517106e-05 | 2.877045e-05 | 8.356681e-06 |
| pfet_01v8_hvt w=1 l=0.15 | nor3_4 (12), a22oi_2 (8), mux2i_1 (5), xnor2_1 (5), fa_1 (2), clkinv_8 (12), nand2_1 (2) | -710.867 | 666.67 | 666.67 | 150 | 4.197 | 0.630% | 123.7 | 3.253991e-05 | 3.821274e-05 | 1.139204e-05 |

## Misses

A point is listed when the recovered shift misses the applied one by more than 5 mV, when eq. (2.6) has no real root there ("no real root"), or when the shift lies past the fit window ("past the fit window"). A listed point is a finding of the method, not a failure of the aged tables.

| device | largest miss, mV | at applied shift, mV | first listed shift, mV | listed points | no real root |
|---|---|---|---|---|---|
| pfet_01v8_hvt w=0.42 l=0.15 | 7.381 | 100.000 | 100.000 | 1 | 0 |
| pfet_01v8_hvt w=0.79 l=0.15 | 8.040 | 100.000 | 100.000 | 1 | 0 |
| pfet_01v8_hvt w=1 l=0.15 | 9.266 | 100.000 | 100.000 | 1 | 0 |

| device | applied shift, mV | recovered shift, mV | miss, mV | note |
|---|---|---|---|---|
| pfet_01v8_hvt w=0.42 l=0.15 | 100.000 | 107.381 | 7.381 |  |
| pfet_01v8_hvt w=0.79 l=0.15 | 100.000 | 108.040 | 8.040 |  |
| pfet_01v8_hvt w=1 l=0.15 | 100.000 | 109.266 | 9.266 |  |

## Every point

The recovered shift against the applied one is plotted in [msm.png](msm.png). The fitted current is the parabola at VTH0 plus the applied shift, and the direct current is the shifted device's at VTH0.

| device | shift from | applied, mV | direct ID, nA | fitted ID, nA | recovered, mV | miss, mV |
|---|---|---|---|---|---|---|
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 5.000 | 263.751 | 265.257 | 5.470 | 0.470 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 10.000 | 248.250 | 249.527 | 10.415 | 0.415 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 15.000 | 233.485 | 234.460 | 15.331 | 0.331 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 20.000 | 219.440 | 220.058 | 20.220 | 0.220 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 25.000 | 206.097 | 206.319 | 25.083 | 0.083 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 30.000 | 193.438 | 193.244 | 29.924 | -0.076 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 35.000 | 181.443 | 180.834 | 34.748 | -0.252 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 40.000 | 170.090 | 169.087 | 39.562 | -0.438 |
| pfet_01v8_hvt w=0.42 l=0.15 | aged cells | 40.229 | 169.585 | 168.564 | 39.782 | -0.447 |
| pfet_01v8_hvt w=0.42 l=0.15 | aged cells | 44.133 | 161.176 | 159.879 | 43.538 | -0.594 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 45.000 | 159.358 | 158.005 | 44.373 | -0.627 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 50.000 | 149.223 | 147.586 | 49.193 | -0.807 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 55.000 | 139.662 | 137.831 | 54.035 | -0.965 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 60.000 | 130.651 | 128.740 | 58.918 | -1.082 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 65.000 | 122.167 | 120.313 | 63.866 | -1.134 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 70.000 | 114.186 | 112.550 | 68.910 | -1.090 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 75.000 | 106.683 | 105.451 | 74.098 | -0.902 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 80.000 | 99.637 | 99.016 | 79.495 | -0.505 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 85.000 | 93.022 | 93.245 | 85.206 | 0.206 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 90.000 | 86.818 | 88.138 | 91.411 | 1.411 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 95.000 | 81.001 | 83.695 | 98.472 | 3.472 |
| pfet_01v8_hvt w=0.42 l=0.15 | 5 mV steps | 100.000 | 75.551 | 79.916 | 107.381 | 7.381 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 5.000 | 496.097 | 499.132 | 5.503 | 0.503 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 10.000 | 466.955 | 469.509 | 10.441 | 0.441 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 15.000 | 439.213 | 441.145 | 15.349 | 0.349 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 20.000 | 412.838 | 414.039 | 20.227 | 0.227 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 25.000 | 387.793 | 388.192 | 25.079 | 0.079 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 30.000 | 364.042 | 363.603 | 29.908 | -0.092 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 35.000 | 341.543 | 340.273 | 34.721 | -0.279 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 40.000 | 320.255 | 318.201 | 39.522 | -0.478 |
| pfet_01v8_hvt w=0.79 l=0.15 | aged cells | 40.229 | 319.307 | 317.219 | 39.743 | -0.487 |
| pfet_01v8_hvt w=0.79 l=0.15 | aged cells | 44.133 | 303.542 | 300.909 | 43.490 | -0.643 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 45.000 | 300.134 | 297.388 | 44.323 | -0.677 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 50.000 | 281.135 | 277.834 | 49.133 | -0.867 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 55.000 | 263.213 | 259.538 | 53.968 | -1.032 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 60.000 | 246.322 | 242.501 | 58.846 | -1.154 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 65.000 | 230.417 | 226.722 | 63.792 | -1.208 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 70.000 | 215.453 | 212.202 | 68.842 | -1.158 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 75.000 | 201.383 | 198.940 | 74.042 | -0.958 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 80.000 | 188.164 | 186.937 | 79.464 | -0.536 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 85.000 | 175.753 | 176.192 | 85.218 | 0.218 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 90.000 | 164.106 | 166.706 | 91.500 | 1.500 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 95.000 | 153.182 | 158.479 | 98.714 | 3.714 |
| pfet_01v8_hvt w=0.79 l=0.15 | 5 mV steps | 100.000 | 142.943 | 151.510 | 108.040 | 8.040 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 5.000 | 627.680 | 631.882 | 5.545 | 0.545 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 10.000 | 590.553 | 594.070 | 10.476 | 0.476 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 15.000 | 555.245 | 557.886 | 15.374 | 0.374 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 20.000 | 521.709 | 523.328 | 20.240 | 0.240 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 25.000 | 489.894 | 490.398 | 25.078 | 0.078 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 30.000 | 459.748 | 459.094 | 29.893 | -0.107 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 35.000 | 431.214 | 429.418 | 34.689 | -0.311 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 40.000 | 404.235 | 401.368 | 39.475 | -0.525 |
| pfet_01v8_hvt w=1 l=0.15 | aged cells | 40.229 | 403.034 | 400.121 | 39.695 | -0.535 |
| pfet_01v8_hvt w=1 l=0.15 | aged cells | 44.133 | 383.069 | 379.413 | 43.430 | -0.703 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 45.000 | 378.753 | 374.946 | 44.260 | -0.740 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 50.000 | 354.708 | 350.150 | 49.056 | -0.944 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 55.000 | 332.039 | 326.982 | 53.878 | -1.122 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 60.000 | 310.686 | 305.440 | 58.747 | -1.253 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 65.000 | 290.588 | 285.526 | 63.690 | -1.310 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 70.000 | 271.686 | 267.238 | 68.742 | -1.258 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 75.000 | 253.920 | 250.578 | 73.957 | -1.043 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 80.000 | 237.234 | 235.544 | 79.410 | -0.590 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 85.000 | 221.571 | 222.138 | 85.226 | 0.226 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 90.000 | 206.877 | 210.358 | 91.627 | 1.627 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 95.000 | 193.097 | 200.206 | 99.099 | 4.099 |
| pfet_01v8_hvt w=1 l=0.15 | 5 mV steps | 100.000 | 180.182 | 191.680 | 109.266 | 9.266 |
