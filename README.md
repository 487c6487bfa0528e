# nitsize

nitsize sizes op-amps on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and
sg13_hv_pmos). Given a specification, it returns the sizing of smallest active
area that meets it, writes the netlist and draws the layout. Its first product
is an always-on, low-quiescent-current LDO regulator (1.8 V out, 3.0 V to
3.6 V in, 0 to 10 mA, -40 C to 125 C), whose error amplifier the tool sizes and
lays out. The plan is in doc/ and in the project's architecture notes.

## Setting up a fresh machine

The README's two commands, from the project's root:

    make        # builds the gm/ID tables, every netlist and layout, and the reduced extractions
    make test   # unit tests, build, short extraction comparison, `signoff run signoff/ldo.toml`, then prints signoff/pending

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
cell, so the benches see wiring resistance as well as capacitance. Signoff
simulates each drawn cell from the project's reduction of Magic's netlist,
which it takes as the cell's `extracted` netlist after matching it against
the schematic and checking that it keeps at least half of Magic's
capacitance. `nitsize compare` holds the reduced netlists to Magic's full
ones on the specification's figures. The reduction and the comparison are
described in `doc/extraction.rst`. LVS is signoff's Magic extraction matched
by netgen with device sizes compared. The project runs no KLayout LVS,
because it writes no second runner for a check that signoff makes.

## What `make` builds

| Step | Command | Output |
|---|---|---|
| gm/ID tables | `nitsize tables` | `build/tables/DEVICE_CORNER.npz`, both 3.3 V devices at the five corners |
| gm/ID charts | `nitsize chart` | `build/tables/charts/DEVICE_tt.png` |
| Netlist | `nitsize netlist` | `build/netlist/ldo.spice`, subcircuits ldo, ldo_ea, ldo_pass, ldo_divider, from the design input and its committed sizing file |
| Layout | `nitsize layout` | `build/gds/ldo_pass.gds`, `build/gds/ldo_divider.gds`, `build/gds/ldo_ea.gds`, and the whole block `build/gds/ldo.gds` |
| Extraction | `signoff extract signoff/ldo.toml CELL -D reduced=` | `build/extracted/CELL.spice`, Magic's full netlist of each drawn cell |
| Reduced extraction | `nitsize reduce CELL` | `build/reduced/CELL.spice`, the netlist that signoff simulates for each drawn cell |

`make test` also builds the parasitic table of the drawn error amplifier,
`build/sizing/parasitics_drawn.toml`, with `signoff extract` and
`nitsize parasitics`, and signoff's rebuilt check compares it with the
committed `designs/ldo/parasitics_drawn.toml`.

`signoff extract` refuses a layout that does not match its schematic, so a
planted fault whose copy must still build cannot run `make` where it
breaks a layout. The open_divider fault, which opens the divider's layout,
builds with `make layout`. The pass_quarter and no_floor faults change the
schematic and the layout together and build with `make`, so each copy
extracts and reduces its own block. `make extracted-ea` writes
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
machine, with 8 cores, before ldo_ea was drawn. The benches are described in
`doc/benches.rst`, the compensation study that chose the schematic's lag
pair in `doc/compensation.rst`, the agreement check in `doc/models.rst`, and
the reduced extraction in `doc/extraction.rst`.

| Stage | Wall time | What it covered |
|---|---|---|
| DRC | 13 s | ldo_pass and ldo_divider, the kit's KLayout deck |
| LVS | 3 s | ldo_pass (401 transistors and RS) and ldo_divider (24 resistors) |
| Extraction | 8 s | both cells, parasitics "rc" |
| Spec | 146 s | the ten benches below, on the schematic |
| Faults | 41 s | pass_quarter, open_divider, no_floor and swapped_tables, each built with `make` |

The bench times below come from `python -m nitsize.times --forms FORM
--jobs 2`, which runs `signoff sim signoff/ldo.toml BENCH --schematic` for
each bench alone at all five corners, with its Monte Carlo samples, on the
block's schematic with the three drawn cells' schematics (schematic), with
Magic's full netlists of the three cells in their place (full) and with
the reduced netlists in their place (reduced). Each ran two runs at a time
on the session machine of 8 cores, the three forms side by side, on the
tree of commit a5835bc with the shunt of `signoff/ldo.toml`. Its reduced
netlists came from the reduction just before that commit, which differed
only in the node that a net without a port returns its current to (162 and
171 resistors in ldo_pass and ldo_ea at a5835bc against 161 and 169). CPU
time is that of ngspice and signoff together, and wall time is on the two
cores.

| Bench | Runs | Schematic, CPU / wall | Full, CPU / wall | Reduced, CPU / wall | Budget on two cores |
|---|---|---|---|---|---|
| dc | 10 nominal and 400 Monte Carlo | 119 s / 65 s | 1,284 s / 650 s | 244 s / 128 s | 3.5 min |
| iq | 10 | 4 s / 2 s | 33 s / 17 s | 6 s / 3 s | 0.5 min |
| dropout | 5 | 5 s / 3 s | 81 s / 48 s | 11 s / 6 s | 0.5 min |
| psrr | 5 | 2 s / 2 s | 18 s / 10 s | 5 s / 3 s | 0.5 min |
| load_step | 10 | 11 s / 6 s | 273 s / 142 s | 32 s / 17 s | 0.5 min |
| line_step | 10, 4 ms windows below 1 mA | 14 s / 8 s | 333 s / 168 s | 36 s / 19 s | 0.5 min |
| stb | 75, two AC sweeps each | 56 s / 30 s | 584 s / 296 s | 89 s / 47 s | 1.5 min |
| recovery | 10 | 42 s / 22 s | 1,290 s / 653 s | 135 s / 69 s | 2 min |
| settle | 25 | 143 s / 86 s | 637 s / 327 s | 210 s / 124 s | 3.5 min |
| agreement | 15, one operating point and one model solve each | 26 s / 14 s | not run | not run | 0.5 min |
| Sum | | 422 s / 237 s | 4,533 s / 2,309 s | 768 s / 416 s | 13.5 min |

The agreement bench finds the error amplifier's devices by their schematic
names, so it ran on the schematic only, and its budget line is the
schematic's. Each budget line is the reduced netlist's wall time with about
half again as much, rounded up to half a minute. The short comparison of
`make test` (`make compare-short`) took 36 s of wall time with two runs at
a time. The reduced benches, the agreement bench on the schematic and the
short comparison took 466 s, about 8 minutes, on two cores, and their
budget lines with the short comparison's half minute come to 14 minutes,
inside the plan's 20. On Magic's full netlists the benches took 2,309 s,
about 38 minutes, of wall time on two cores.

Before ldo was drawn, the planted faults' rows ran on the schematic, and
`signoff run signoff/ldo.toml --only faults -j 2` at commit a5835bc caught
all five in 576 s of wall time, with the clean run of the spec check that
the faults are judged against. With the block drawn, `make signoff` on 8
cores caught all five after extraction in 164 s, each copy building its own
reduced block. The faults were not timed on Magic's full netlists.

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
of 60 minutes. The clean-clone run at commit e9efac4, with the reduced
extraction and the short comparison, took 12 min 55 s on 8 cores and
36 min 23 s of CPU (2,007 s user and 176 s system). ldo was not drawn yet,
so that run judged the rows on the schematic.

Since the whole block is drawn, signoff judges every row on the block's
reduced netlist (`doc/layout.rst`, section The whole block). The
clean-clone run of `.ci/run` at commit b829bae, pinned to two cores with
`taskset -c 0,1` and an empty HOME, took 25 min 58 s of wall time and
46 min 9 s of CPU (2,600 s user and 169 s system), timed by
`/usr/bin/time`, inside the 60 minutes. In that run the spec check, every
row after extraction at the five corners with its Monte Carlo, took 517 s,
and the five faults, each copy building and reducing its own block, 234 s.

`make test` runs the unit tests and the sizing rerun side by side, one
thread each. In that run the rerun took 255 s of wall time and 253 s of CPU
beside the unit tests' 105 s. On two cores the table sweep's 6 min 5 s and
the rerun come to about 10 minutes, 2 minutes over the plan's line of 8
minutes for the tables, sizing, netlists, layouts and views, while the unit
tests' line of 3 minutes is spent beside the rerun.
