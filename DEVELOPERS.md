# Working on arc-effort

## Locked specification

The specification part of the sign-off lives in `../shared/lock/`. Its files are copied into the project with

    rsync -rl --exclude pending ../shared/lock/ .

and must stay equal to the locked ones (`signoff lock` compares them). CI never reads `../shared`.

## Pending list

`signoff/pending` holds every figure, cell, part and planted fault of the specification that is not met or not built yet, one row each, and CI prints it. A row may be dropped or narrowed, but a new row is allowed only when its reason starts with `tool:` (the sign-off command itself is wrong or cannot serve). A row is dropped in the commit that builds its part.

Accuracy gates never stand on the list. `tests/test_pending.py` fails when a row names the `arcs`, `reference` or `spec` check of `arc-effort`. A cell or arc whose model misses is left out of the written library and stands on the list by name (`arc-effort:liberty:CELL/CORNER/present` or `arc:CELL/PIN`) with its measured error.

## Rules for changes

- A check or measurement that the project writes comes with short tests: a case just past each limit, unequal values in both orders where a worst or least is picked, and a missing or garbled input that must fail.
- A planted fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project, never a switch in the product.
- A failing test case stays in as a listed miss. It is never swapped for one that passes. A test whose case misses calls `misses.judge`, and the case stands in `tests/misses.toml` with its measured error and reason. The entry must stay within one point of the measured error and must go once the case passes; CI prints the file.
- No file names a process or kit that is not on the machine. A test of a wrong kit name uses `nokit`.
- Decks name project files by paths relative to the run folder, so that a copy of the project at another path finds the same cache keys.
- `duplicates --change` is run before a commit.
- A change that moves the tables or the parameters is followed by `make` and `make publish`, and `liberty/`, `models/` and `reports/` are committed with it. The `[[rebuilt]]` entries and `tests/test_published.py` hold the committed copies to the ones that `make check` builds from the CI sample.
- A fit must give the same forms, grids and tables on every host. `tests/test_same_fit.py` refits the committed refit cases with their measured values moved in their last bits and on numpy's baseline loops with another OpenBLAS kernel, and `make refit` does the same over a full build; a change of the fit writes the cases again with `make refit-cases` after `make`; a new form or parameter comes with a pull or a bound that fixes every direction the points leave free, and a new choice in the fit with a stated margin.
- The fit depends on the versions of NumPy and SciPy, so every package is pinned in `constraints.txt`. A new version is taken by editing the pin, rebuilding `.venv`, running `make pins`, `make` and `make publish`, and committing the pins with the shipped set that they made.

## Useful commands

| command | use |
|---|---|
| `make test` | unit and simulation tests only, on every usable core (pytest-xdist) |
| `make refit` | the refit tests over every fresh model of a full build, after `make` |
| `make refit-cases` | the refit tests' cases written again from a full build, after a change of the fit |
| `signoff run signoff/arc-effort.toml --only arcs -v` | the re-simulation of the tables alone |
| `.venv/bin/arc-effort deck NAND3xp33_ASAP7_75t_R A --slew 40 --load 2` | one table-bench deck to run with `ngspice -b` |
| `ARC_EFFORT_WORKERS=2 make check` | the CI job on two workers, as on a two-core machine |
| `make corner CORNER=ss` | every step of one corner |
