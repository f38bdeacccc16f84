* running motional current of the osc bench, written by scripts/amplitude.py (make amplitude); do not edit
.func irun(v, d, r, t) = 1e-3 * (t < 13.5 ? (0.8513 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6733 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8703 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6778 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2770 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9735 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2813 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9736 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (t < 48.5 ? (0.8338 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6567 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8481 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6564 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2495 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9132 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2561 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9099 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (0.8100 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6036 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8115 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.5973 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2094 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.8180 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2096 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.8060 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50)))
