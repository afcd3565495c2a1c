# fujsampleprims

SKY130 layout primitives and the fast sampling blocks built from them, at 1.2 V with
`nfet_01v8_lvt`, `pfet_01v8_lvt` (L of 0.35 um and more) and the native `nfet_03v3_nvt`, for a
capacitive sensor front end that converts at tens of MS/s. Each sampler tracks in 5 ns and holds
on a MIM capacitor of at least 200 fF.

## Blocks

| block | circuit | verdict | worst figures against the limits (extracted) |
|---|---|---|---|
| `sample_hold_boot` | bootstrapped NMOS switch with an NMOS and a PMOS dummy, onto a 346 fF hold capacitor, whose boost capacitor's bottom plate is reset only once the switch gate has fallen | SIGNOFF OPEN | acquisition 4.34 ns at ss_hot (5 ns); pedestal -3.14 mV at ff_cold (4 mV); spread 1.77 mV at ss_cold (2 mV); area 399.2 um^2 (400); own rows: device stress 1.744 V at vdd 1.26 V (1.8 V), tracking within 1 mV after 200 ns of track (-0.905 mV at ff_hot and vdd 1.14 V; lowest clock rate 2.5 MS/s at half duty), acquisition at vdd 1.14 V 5.031 ns, missed; sampled noise 124.9 uV at ff_hot (200 uV); back to back at the rated 7.5 ns of hold (80 MS/s) acquisition 4.76 ns at ss_hot, met at 1.2 V and 1.26 V and missed at 1.14 V; behind the front end's follower within 4 mV (cap_frontend's held_offset, -3.67 mV at worst); SFDR 48.2 dB to 51.9 dB at 25 MS/s near Nyquist on the cell before its release; 9 of 9 faults caught; views: xschem symbol, LEF, Verilog-A model (from an ideal source only), datasheet |
| `sample_hold` | transmission gate with dummies, onto a 225 fF hold capacitor | SIGNOFF OPEN | acquisition 83.1 ns at ss_cold and 0.6 V (5 ns), out of reach after three recorded attempts; pedestal 1.82 mV at ff_hot; spread 1.60 mV at ff_hot; sampled noise 150.5 uV at ff_hot (200 uV); area 201.2 um^2; own rows missed: acquisition with slow edges at ss_cold (83.1 ns) and three clock-edge rows at ff_hot (up to 3.11 mV of spread); back to back at the rated 3 ns of hold (125 MS/s) met; SFDR 37.2 dB at tt and 23.4 dB at ss_cold at 25 MS/s near Nyquist; 7 of 7 faults caught; views: xschem symbol, LEF, Verilog-A model, datasheet |
| `cap_frontend` | capacitive half-bridge (two 497 fF arms) read by a native source follower into `sample_hold_boot`, drawn from the primitives with the sampler as a subcell, 6721.2 um^2; rated at 26.0 MS/s with the timing of `doc/cap_frontend.rst` | SIGNOFF PASS | on the capacitance-only extraction: settling 7.25 ns at ss_hot (10 ns), 4.46 ns over 40 samples; C-to-V gain on the held samples +3.02 % from the hand model at ss_cold (5 %, a stretch row held by the own row fe_gain_held); noise 163.1 uV at ff_hot (200 uV); own rows: memory between conversions 0.046 % of the full-scale step at the rated rate and 0.020 % at a tenth of it (0.1 %, at 1.2 V and 1.14 V), tracked error 0.008 %, held minus tracked -3.67 mV at ff_cold (4 mV), follower level 0.329 V to 0.682 V (0.2 V to 1.0 V), extracted wiring on sense 20.62 fF to vss, 23.01 fF and 23.09 fF to the drives, none to clk, follow to clk 0.106 fF; 4 of 4 faults caught; judged without wire resistance (`plan:fe-rc-extraction`) |
| primitives | `tg_switch`, `mim_array`, `boot_switch`, `mim_bridge` and `fe_follower` | SIGNOFF PASS | DRC, LVS, the ring check and 4 of 4 layout faults caught |

The figures of `sample_hold_boot`, `cap_frontend` and the primitives, the views' checks and the
datasheets (`doc/datasheet_sample_hold.rst`, `doc/datasheet_sample_hold_boot.rst`,
`doc/datasheet_samplers.rst`) come from `signoff run` of each configuration on the tree that drew
the sampler's release (2026-12-27). The transmission gate's row comes from `signoff run
signoff/sample_hold.toml` on commit 3ee0985 (2026-12-25), its datasheet from its run of
2026-12-27, and SFDR from the runs that `data/linearity.csv` names.
Every open row is in `signoff/pending` with its figure. The front end is described in
`doc/cap_frontend.rst`.

Use `sample_hold_boot`. It is the only sampler that acquires mid-range inputs at ss_cold (3.50 ns
at worst there, against 83.1 ns for the transmission gate, whose two devices are both weakly on
near 0.6 V), and it is the sampler of the front end. Its margins are thin, but its noise is far
inside its row (doc/noise.rst, "Sampled noise of the bootstrapped cell"). The transmission gate
stays in the library as the reference switch, with its layout and sign-off. Its dead zone is
described in `doc/dead_zone.rst` and the three attempts at it in `doc/attempts/`. The
bootstrapped cell is described in `doc/bootstrap.rst`.

## Commands

Both commands do the whole set-up on a fresh machine (virtual environment, netlists, layout):

    make signoff    # renders the netlists and decks, draws the layouts, runs signoff run on each configuration
    make test       # the same set-up, pytest, the layout checks, the four sign-off runs, then signoff/pending

While designing, a bench runs on the schematic at one corner, one ngspice thread a run:

    signoff sim signoff/sample_hold.toml sweep --schematic --corner ff_hot --samples 0 -j 1 --out build/sim/sweep

This runs the sweep deck once for each setting that a row of the bench asks for (nine runs, about
16 s). The figures of every row are in `build/sim/sweep/spec/values.csv`, and each run's deck and
log are in the folders beside it. `--at edge_clk=50p,150p` sweeps a deck parameter. The studies' own decks run
the same way from `benches/studies.toml`, which adds them to the sign-off configuration, for example
`signoff sim benches/studies.toml study_pmos_leak --schematic --corner ff_hot --samples 0 -j 1 --out build/sim/leak`.
`fujsampleprims.runs` makes the same call from Python and reads `values.csv` and the run logs.

`-D schematic=PATH` runs the sample_hold benches on another netlist of the cell, such as a variant
rendered with devices left out.

The hand model (`doc/hand_model.rst`) takes its parameters from `data/kit_params.toml`:

    make kit-params     # regenerates data/kit_params.toml from benches/kit_params.sp at the five corners
    python -m fujsampleprims.handmodel designs/sample_hold.toml --corner ss_cold   # hand figures at the twelve inputs
    make handcheck      # hand figures against signoff sim runs at tt, each with both values and their ratio

The behavioural loop (`doc/behaviour_loop.rst`) predicts the held values of eight staircase samples
from R_on and the pedestal at each input and compares them with `benches/staircase.sp`:

    python -m fujsampleprims.behaviour designs/sample_hold.toml --corner tt --out build/behaviour

The transient noise study (`doc/noise.rst`) sizes a trnoise source from the noise bench and
compares the track-mode and held rms with `.noise`:

    python -m fujsampleprims.trnoise designs/sample_hold.toml --out build/trnoise

The sizing loop (`doc/dead_zone.rst`) searches the four widths with Optuna and writes the chosen
point over `designs/sample_hold.toml` (60 trials, about 30 minutes with five side by side):

    make size

The body-bias study puts the PMOS n-well on a node of its own (`netlist.render(point, well="nwell")`)
and runs `benches/study_nwell_acquire.sp` and `benches/study_nwell_hold.sp` from vdd down to 1.0 V:

    python -m fujsampleprims.bodybias designs/sample_hold.toml --out build/bodybias

The layout primitives (`doc/layout_primitives.rst`) are signed off on their own, and the own layout
checks run on every built GDS:

    make primitives       # tg_switch, mim_array, boot_switch, mim_bridge and fe_follower with their netlists
    make check-layout     # rings required from the devices, common-centroid placement
    signoff run signoff/primitives.toml

The bootstrapped variant is the cell `sample_hold_boot` (`doc/bootstrap.rst`), with its own locked
copy of the table, `signoff/sample_hold_boot.limits.toml`. `make layout` draws it from the
primitive `boot_switch` and its two capacitors, and `signoff run signoff/sample_hold_boot.toml`
judges every row on the extracted cell. `make pictures` draws `doc/images/sample_hold_boot.png`
from the GDS. A what-if netlist of the extracted cell with other device sizes runs like a
schematic (`doc/bootstrap.rst`, "Loads on the boosted nets"):

    signoff extract signoff/sample_hold_boot.toml     # writes build/extracted/sample_hold_boot.spice
    python -m fujsampleprims.sizing.whatif build/extracted/sample_hold_boot.spice build/whatif.spice --width mn=2.7 --boost 12.2,10.2
    signoff sim signoff/sample_hold_boot.toml acquire --schematic -D schematic=build/whatif.spice --samples 0 -j 1 --out build/sim/whatif

It runs the transmission gate's
acquire, track, sweep and droop decks under its own name, from copies that `make benches` writes
into `build/benches/sample_hold_boot/`, so make them before a `signoff sim` of this variant:

    make benches
    signoff sim signoff/sample_hold_boot.toml sweep --schematic --corner ff_hot --samples 0 -j 1 --out build/sim/boot_sweep

The variant's second sizing studies (`doc/bootstrap.rst`, "Second sizing study") judge every row at
the five corners, with estimated layout couplings to out in each trial netlist, and write the
chosen point into the study's folder. `size-boot` sizes the plain circuit and `size-boot-upper` the
circuit with a PMOS dummy on clkb (40 and 60 trials, four side by side):

    make size-boot
    make size-boot-upper

A table of every row at its worst place, for runs side by side, is written with

    python -m fujsampleprims.rowtable signoff/sample_hold_boot.toml first=build/signoff/sample_hold_boot -o build/rows.rst

The front end `cap_frontend` (`doc/cap_frontend.rst`) is rendered from
`designs/cap_frontend.toml`. `make layout` draws it from `mim_bridge`, `fe_follower` and the
sampler, which its own generator draws from `designs/sample_hold_boot.toml`, and `signoff run
signoff/cap_frontend.toml` judges every row on the extracted cell, the conversion sequence of
`benches/convert.sp` among them. The sampler's pedestal against its source's resistance is a study
on the extracted sampler:

    signoff sim benches/sampler_studies.toml study_source_pedestal --corner tt --samples 0 -j 1 --out build/study_source_tt
 Its hand model prints the follower's operating point, the C-to-V gain and the
settling at each corner, and compares them with a run of its three decks. Its sizing candidates
run from a grid of design-point keys:

    python -m fujsampleprims.frontend designs/cap_frontend.toml --run build/signoff/cap_frontend
    make size-frontend    # designs/studies/cap_frontend_grid.toml, into build/size_frontend/candidates.csv

The two samplers have views for placing them and for system simulation (`doc/views.rst`): an
xschem symbol and testbench, a LEF abstract written by Magic, and a Verilog-A model compiled by
OpenVAF. `make views` writes them into `build/` and copies them over the committed ones in
`xschem/`, `lef/` and `veriloga/`. `make test` and `make signoff` only build them, and `[[rebuilt]]`
entries hold the committed views to the fresh ones. The bootstrapped model's pedestal follows its
source as the cell's does, and `tests/test_model.py` holds it to the extracted cell from an ideal
source (0.3 mV) and behind the front end's follower (0.5 mV). The models' tables come from runs of
the extracted cells at the five corners:

    make views
    make model-tables     # data/model_*.toml, from the spec folders of --only drawn,spec sign-off runs
    python -m fujsampleprims.linearity --table data/linearity.csv -j 2    # SFDR and THD on the extracted cells

Each sampler's datasheet (`doc/datasheet_sample_hold.rst`, `doc/datasheet_sample_hold_boot.rst`,
and the side-by-side page `doc/datasheet_samplers.rst`) is generated from its sign-off run in
`build/signoff/CELL`, whose name the command line gives:

    make datasheets RUN_sample_hold='signoff run signoff/sample_hold.toml on ...' RUN_sample_hold_boot='...'

Planted faults are patches in `tests/faults/`. Most are a `[[fault]]` of a configuration in
`signoff/` that `signoff run` applies to a copy of the project and must see caught. The others
plant a bug in a copy of one deck (the stress deck, the two noise decks and the front end's
decks), which pytest runs and whose own test must then fail.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which CI prints.

## What the project needs on the machine

- `signoff`, the sign-off command, which runs the kit's DRC (KLayout and Magic), netgen LVS, Magic
  extraction and the benches at every corner and over mismatch
- Magic, Netgen, KLayout, ngspice, xschem and OpenVAF on PATH, and the sky130A kit under `$PDK_ROOT`
- Python 3.11 or later; `make` installs the Python packages that `pyproject.toml` names (Jinja2,
  klayout, matplotlib, NumPy and Optuna, and pytest for the tests) into `.venv`

`.ci/run` is the CI entry. It installs make, python3 and python3-venv with apt-get, runs `make test`
with an empty HOME and Debian's Python, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Every
`command`, `build` and `post` step of a configuration runs `.venv/bin/python`, never a bare
`python3`, and `tests/test_configs.py` fails on one that does. A clean clone of 4d3877c run by
`.ci/run` on a machine whose system `python3` had no jinja2 stopped in pytest with 3 failed and
2 errors in `tests/test_frontend.py`, because the gain bench's post step started the system
interpreter (`ModuleNotFoundError: No module named 'jinja2'`). The CI run of 4d3877c that passed
(2362 s on two cores) had jinja2 in its system Python, which hid the missing install step. Clean
clones run by `.ci/run` with a `python3` without the project's packages first on PATH and an empty
HOME took 2254 s on two cores at 78d48bb, the front end's layout, 2520 s at b1abce4, with its
conversion sequence, and 2821 s at 35f12c0, with the samplers' views.

## Layout of the repository

| path | contents |
|---|---|
| designs/ | design points (TOML) |
| data/ | the hand model's kit parameters at each corner (generated by `make kit-params`, committed), the models' tables, the linearity and source-resistance tables (each generated, committed) |
| xschem/, lef/, veriloga/ | the samplers' symbols and testbenches, LEF abstracts and Verilog-A models (generated by `make views`, committed) |
| cells/ | schematic netlists rendered from the design points (generated, committed) |
| benches/ | ngspice decks, and studies.toml and frontend_studies.toml for the decks of our own studies |
| signoff/ | sign-off configuration, the locked limits, pending |
| src/fujsampleprims/ | kit facts, design points, netlist templates, layout, `signoff sim` calls and readers |
| tests/ | pytest, with our own inputs in tests/cases (stand-in cells and their configuration among them) and the planted faults in tests/faults |
| doc/ | design review table, datasheets and reports |
