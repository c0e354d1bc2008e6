# Characterisation benchmark: clkinv_8, nor3_4 at tt_100C_1v80

Run: 2026-12-19 19:09 UTC, commit 69842c019076, 'make bench'. One fresh variant; 4 side-state arcs on the kit's grids, pin capacitances; budget: at most 328 transients and 40 model loads. Each configuration starts from its own empty cache, then reruns on the full one.

| cores | cache | transients | model loads | seconds | transients/s | cache hits |
|---|---|---|---|---|---|---|
| 8 cores | empty cache | 200 | 4 | 22.5 | 8.89 | 0 |
| 8 cores | full cache | 0 | 0 | 0.2 | 0.00 | 200 |
| 2 cores (taskset -c 0,1) | empty cache | 200 | 2 | 48.8 | 4.10 | 0 |
| 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0.2 | 0.00 | 200 |

Budget: every run within it.
