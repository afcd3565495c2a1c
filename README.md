# fujsampleprims

SKY130 layout primitives and the fast sampling blocks built from them, at 1.2 V with
`nfet_01v8_lvt`, `pfet_01v8_lvt` (L of 0.35 um and more) and the native `nfet_03v3_nvt`. The first
block is `sample_hold`, a transmission gate with dummies onto a MIM hold capacitor of at least
200 fF, for a capacitive sensor front end that converts at tens of MS/s.

## Commands

Both commands do the whole set-up on a fresh machine (virtual environment, netlists, layout):

    make signoff    # renders the netlist, draws the layout, runs signoff run signoff/sample_hold.toml
    make test       # the same set-up, pytest, the sign-off run, then prints signoff/pending

While designing, a bench runs on the schematic at one corner, one ngspice thread a run:

    signoff sim signoff/sample_hold.toml sweep --schematic --corner ff_hot --samples 0 -j 1 --out build/sim/sweep

This runs the sweep deck once for each setting that a row of the bench asks for (nine runs, about
16 s). The figures of every row are in `build/sim/sweep/spec/values.csv`, and each run's deck and
log are in the folders beside it. `--at edge_clk=50p,150p` sweeps a deck parameter. The studies' own decks run
the same way from `benches/studies.toml`, which adds them to the sign-off configuration, for example
`signoff sim benches/studies.toml study_pmos_leak --schematic --corner ff_hot --samples 0 -j 1 --out build/sim/leak`.
`fujsampleprims.runs` makes the same call from Python and reads `values.csv` and the run logs.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which CI prints.

## What the project needs on the machine

- `signoff`, the sign-off command, which runs the kit's DRC (KLayout and Magic), netgen LVS, Magic
  extraction and the benches at every corner and over mismatch
- Magic, Netgen, KLayout and ngspice on PATH, and the sky130A kit under `$PDK_ROOT`
- Python 3.11 or later; `make` installs the Python packages (Jinja2, klayout, pytest) into `.venv`

`.ci/run` is the CI entry. It installs make, python3 and python3-venv with apt-get, runs `make test`
with an empty HOME and Debian's Python, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the repository

| path | contents |
|---|---|
| designs/ | design points (TOML) |
| cells/ | schematic netlists rendered from the design points (generated, committed) |
| benches/ | ngspice decks, and studies.toml for the decks of our own studies |
| signoff/ | sign-off configuration, the locked limits, pending |
| src/fujsampleprims/ | kit facts, design points, netlist templates, layout, `signoff sim` calls and readers |
| tests/ | pytest, with our own inputs in tests/cases (stand-in cells and their configuration among them) |
| doc/ | design review table and reports |
