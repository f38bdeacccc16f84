* running motional current of the osc bench, written by scripts/amplitude.py (make amplitude); do not edit
.func irun(v, d, r, t) = 1e-3 * (t < 13.5 ? (0.8548 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6745 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8717 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6781 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2752 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9727 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2813 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9735 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (t < 48.5 ? (0.8339 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6567 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8480 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6563 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2503 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9133 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2562 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9097 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (0.8100 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6037 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8113 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.5972 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2097 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.8180 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2094 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.8057 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50)))
