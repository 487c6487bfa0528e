# nitsize

nitsize sizes op-amps on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and
sg13_hv_pmos). Given a specification, it returns the sizing of smallest active
area that meets it, writes the netlist and draws the layout. Its first product
is an always-on, low-quiescent-current LDO regulator (1.8 V out, 3.0 V to
3.6 V in, 0 to 10 mA, -40 C to 125 C), whose error amplifier the tool sizes and
lays out. The plan is in doc/ and in the project's architecture notes.

## Setting up a fresh machine

The README's two commands, from the project's root:

    make        # builds the gm/ID tables, every netlist and layout from source
    make test   # unit tests, build, `signoff run signoff/ldo.toml`, then prints signoff/pending

Both expect the package installed in `.venv`, which `.ci/run` creates
(`python3 -m venv --system-site-packages .venv && .venv/bin/pip install -e .`).
CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and every bench over the corners |
| ngspice 45 with the kit's OSDI models | Benches, run by signoff |
| KLayout 0.30 and its Python module klayout.db | Drawing the cells with the kit's generators (library SG13_dev) |
| Magic and netgen | Extraction and LVS, run by signoff |
| The ihp-sg13g2 kit under `$PDK_ROOT` | Models, device generators and rule decks |
| Python 3.11 with numpy, scipy, optuna, jinja2, matplotlib, klayout, pytest | The nitsize package and its tests |
| `python3` on PATH, standard library only | The stb and settle benches' post scripts, `python3 -m nitsize.loopgain` and `python3 -m nitsize.settle`, run from the project's root |

Only `SIGNOFF PASS` on the last line of `signoff run signoff/ldo.toml` means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` prints after the run.

Extraction is Magic's, run by signoff with parasitics "rc" on every drawn
cell, so the benches see wiring resistance as well as capacitance. LVS is
signoff's Magic extraction matched by netgen with device sizes compared. The
project runs no KLayout LVS and no extraction of its own, because it writes no
second runner for a check that signoff makes.

## What `make` builds

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `nitsize tables` | `build/tables/DEVICE_CORNER.npz`, both 3.3 V devices at the five corners |
| gm/ID charts | `nitsize chart` | `build/tables/charts/DEVICE_tt.png` |
| Netlist | `nitsize netlist` | `build/netlist/ldo.spice`, subcircuits ldo, ldo_ea, ldo_pass, ldo_divider, from the design input and its committed sizing file |
| Layout | `nitsize layout` | `build/gds/ldo_pass.gds`, `build/gds/ldo_divider.gds`, `build/gds/ldo_ea.gds` |

`make test` also builds the parasitic table of the drawn error amplifier,
`build/sizing/parasitics_drawn.toml`, with `signoff extract` and
`nitsize parasitics`, and signoff's rebuilt check compares it with the
committed `designs/ldo/parasitics_drawn.toml`. It is not part of `make`,
since a planted fault that changes the schematic alone makes the
extraction's match fail. `make extracted-ea` writes
`build/extracted_ea/ldo.spice`, the block's schematic with the extracted
ldo_ea in its place, for runs outside CI with
`signoff sim signoff/ldo.toml BENCH --schematic -D schematic=build/extracted_ea/ldo.spice`.

The tables are swept again only when the sweep code (`nitsize/tables.py`,
`nitsize/runner.py` and `nitsize/config.py`), a kit model file or the locked
limits file changes, so a planted fault's build reuses them.
The ten tables take about 650 MB under `build/tables/`. Their grid, file
format and lookup are described in `doc/tables.rst`.

The compensation study is not part of `make`. Run it by hand with
`.venv/bin/python -m nitsize study` (options `--candidate`, `--corner`,
`--row`, `--jobs`). It renders each candidate of `designs/ldo/study.toml`,
runs the sign-off benches on the schematic at every corner through batch
ngspice, one thread and one folder a run, and writes
`build/study/CANDIDATE/table.txt` and `figures.json`. Its results are in
`doc/compensation.rst`.

The loop model is not part of `make` either. `.venv/bin/python -m nitsize
model` evaluates it on the study's candidates from the gm/ID tables and
prints the same table a candidate as the study, into `build/model/`.
`nitsize model --benchmark` times one full evaluation of the design input on
one core (the five corners, the pm row's loads and the loads 3 uA, 30 uA,
300 uA, 2 mA and 5 mA, each at the three ESRs, and the supply rejection),
once alone and once with the threshold shifts of the sizing specification at
the margin points within their reach. On the session machine, pinned to one
core with `taskset`, three evaluations of the committed sizing on the tree
of commit 4737378 took 0.68 s, 0.63 s and 0.64 s of CPU alone and 0.91 s,
0.90 s and 0.92 s with the shifts at 10 points. The tree of commit 24955b1,
whose model had no shifts, took 1.06 s, 1.03 s and 1.02 s for its own
committed sizing on the same machine and core. The model, its speed and its
agreement with ngspice are described in `doc/models.rst`.

The error amplifier's sizes come from `designs/ldo/sizing.toml`, which
`.venv/bin/python -m nitsize size` writes from the sizing specification
`designs/ldo/specification.toml` with the settle bench's crossover table
`benches/settle_crossovers.inc`. The command runs in rounds of search,
drawing and extraction, and also writes the search's parasitic table
`designs/ldo/parasitics_search.toml`, the winner's drawn table
`designs/ldo/parasitics_drawn.toml` and the report `designs/ldo/rounds.toml`.
`make` renders from the committed files and never searches. `make test`
runs the last search again with the committed seed, trials and search table
(`nitsize size --once --output-dir build/sizing`), and signoff's rebuilt
check compares its files with the committed ones. Its unit tests also judge
the committed sizing on the loop model with its drawn table, as `nitsize
size --check` does, a listed miss while the sizing misses there. The rounds, the search, its variables, constraints and guard
bands, and its sizing against the study's hand sizing are described in
`doc/sizing.rst`.

The layout of the error amplifier `ldo_ea`, its placement patterns, the
grid router and the layout check of centroids, dummies and guard rings are
described in `doc/layout.rst`.

The design input is `designs/ldo/design.toml`, which keeps every size that
the search does not choose and names the sizing file. The study's hand
sizing of the error amplifier is `designs/ldo/hand_sizing.toml`. The
templates are in `templates/`, the benches in `benches/`, the sign-off
configuration and its locked specification in `signoff/`.

## Sign-off run times

The stage times come from the `signoff run signoff/ldo.toml` of the
clean-clone run of `.ci/run` at commit 02fda36 on 2026-12-23 on the session
machine, with 8 cores. The bench times come from `signoff sim
signoff/ldo.toml BENCH --schematic` of each bench alone on the same machine,
at all five corners, at commit ae903e5 unless the row names another. The ldo
and ldo_ea cells are not drawn yet, so every bench ran on the schematic. The
benches are described in `doc/benches.rst`, the compensation study that
chose the schematic's lag pair in `doc/compensation.rst`, and the agreement
check in `doc/models.rst`. The line_step row comes from commit e41d21f,
which gave that bench a window of 4 ms below 1 mA, the agreement row from
commit 014da88, and the settle row from commit 862e271, which runs the
optimiser's sizing with its generated crossover table at reltol 3e-7.

| Stage | Wall time | What it covered |
|---|---|---|
| DRC | 13 s | ldo_pass and ldo_divider, the kit's KLayout deck |
| LVS | 3 s | ldo_pass (401 transistors and RS) and ldo_divider (24 resistors) |
| Extraction | 8 s | both cells, parasitics "rc" |
| Spec | 146 s | the ten benches below |
| Faults | 41 s | pass_quarter, open_divider, no_floor and swapped_tables, each built with `make` |

| Bench | Runs | Wall time | CPU time |
|---|---|---|---|
| dc | 20 nominal and 400 Monte Carlo | 24.8 s | 174 s |
| iq | 10 | 1.5 s | 5.5 s |
| dropout | 5 | 1.9 s | 5.8 s |
| stb | 75, two AC sweeps each | 8.0 s | 52 s |
| psrr | 5 | 1.6 s | 4.2 s |
| load_step | 10 | 3.3 s | 14.3 s |
| line_step | 10, 4 ms windows below 1 mA | 2.8 s | 12.8 s |
| settle | 25 | 105 s | 281 s |
| recovery | 10 | 11.3 s | 54.8 s |
| agreement | 15, one operating point and one model solve each | 6.0 s | 36.7 s |

The gm/ID tables are swept by `make` before sign-off and are not part of the
stages above. The wall time on 8 cores is the sweep's own report in the
clean-clone run of `.ci/run` at commit 014da88. The run on 2 cores was
`nitsize tables --jobs 2` pinned to two cores with `taskset`, timed by
`/usr/bin/time`, at the same commit.

The sizing rerun of `make test` repeats the search that wrote the committed
sizing file, 400 trials on one thread. The run that wrote it, on the tree of
commit 4737378, took the times below on the session machine, pinned to one
core with `taskset` while other work ran on the other cores. The search of
commit 02fda36, without the threshold shifts, took 227 s there.

Drawing ldo_ea and its layout check, each alone on the session machine at
commit 42f306c, took the times below.

| Step | Command | Wall time | CPU time |
|---|---|---|---|
| Layout of ldo_ea | `nitsize layout ldo_ea` | 4.1 s | 4.8 s |
| Layout check | `python -m nitsize.layout.centroid_check` | 0.9 s | 1.5 s |

| Search | Trials | Wall time | CPU time | Trials a CPU second |
|---|---|---|---|---|
| `nitsize size`, one thread | 400 | 341 s | 340 s | 1.18 |

| Table sweep | Runs | Wall time | CPU time |
|---|---|---|---|
| 8 cores, 8 runs at a time | 120, one a device, corner and length | 161 s | not measured |
| 2 cores, 2 runs at a time | 120 | 6 min 5 s | 11 min 39 s |

Since commit a4eb7ec each run also sweeps the gate capacitances at
pre_layout = 0, and the first run of each device and corner its drain
junction (`doc/tables.rst`). One run alone took 5.9 s to 6.1 s against
4.6 s before, about 30 % more, and the whole sweep at 4 runs a time 249 s of
wall time against 211 s, both measured with other work on the machine. The
two-core figures above are from before that change.

The sizing's budget line on two cores was measured again, the sweep on the tree
of commit a0fe403 and the rest on that of commit cef172e, each part alone
while other work ran on the other cores.
The table sweep, `nitsize tables --jobs 2` pinned to two cores with
`taskset`, took 406 s of wall time. The sizing rerun, `nitsize size --once`,
is one thread and took 424 s of CPU and of wall time, with 400 trials at
0.94 trials a CPU second. The drawing and extraction of the committed
sizing, `make parasitics` after the netlist and layout, took 12 s. In
`make test` the rerun runs beside the unit tests after the sweep, so the
line comes to about 14 minutes on two cores, 4 minutes over the plan's 10.

The study's benches are the same decks, and sign-off runs them as above.
The settle bench dominates. Its runs at no load and 10 uA are the longest,
because their windows of ten crossover periods last milliseconds at
tolerances far below the excursion, and the longest settle run sets the spec
stage's wall time. The plan's CI budget assumes two cores.
The whole clean-clone run of `.ci/run` at commit 02fda36 took 10 min 41 s
on 8 cores and 32 min 26 s of CPU, timed by `/usr/bin/time`. Spread evenly
over two cores, that CPU time comes to about 16 minutes, inside the budget
of 60 minutes. The extracted block is not in these figures yet.

`make test` runs the unit tests and the sizing rerun side by side, one
thread each. In that run the rerun took 255 s of wall time and 253 s of CPU
beside the unit tests' 105 s. On two cores the table sweep's 6 min 5 s and
the rerun come to about 10 minutes, 2 minutes over the plan's line of 8
minutes for the tables, sizing, netlists, layouts and views, while the unit
tests' line of 3 minutes is spent beside the rerun.
