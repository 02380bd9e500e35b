# Committed reports

The files here are copies that `make publish` takes from `build/reports/` after `make`. They are generated, never edited. `tests/test_published.py` holds `parameters_tt.csv` to the one just built, number by number within 1%.

| file | content |
|---|---|
| `parameters_tt.csv` | one row per flavour, cell, pin, side state and output edge: g, p, tau, both forms' parameters, C_in, residuals, unseen-point ratios, p_ring, noise margins, supply figures, slowest and fastest flavour, and whether the arc is kept |
| `histograms_tt.txt` | counts of the unseen-point errors per flavour and per arc class, for the gate-load and the table form |
