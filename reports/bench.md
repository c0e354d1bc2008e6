# Characterisation benchmark: clkinv_8, nor3_4 at tt_100C_1v80

Run: 2026-12-19 19:03 UTC, commit 8d1e60fc70f6+changes, 'make bench'. One fresh variant; 4 side-state arcs on the kit's grids, pin capacitances; budget: at most 328 transients and 40 model loads. Each configuration starts from its own empty cache, then reruns on the full one.

| cores | cache | transients | model loads | seconds | transients/s | cache hits |
|---|---|---|---|---|---|---|
| 8 cores | empty cache | 200 | 4 | 23.8 | 8.40 | 0 |
| 8 cores | full cache | 0 | 0 | 0.2 | 0.00 | 200 |
| 2 cores (taskset -c 0,1) | empty cache | 200 | 2 | 52.1 | 3.84 | 0 |
| 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0.2 | 0.00 | 200 |

Budget: every run within it.
