# quill-derate

quill-derate characterises sky130_fd_sc_hd cells in ngspice, fresh and under DC NBTI stress, and writes Liberty libraries that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs on the kit's SPICE netlists with the kit's device models (section `tt` of `libs.tech/combined/sky130.lib.spice`). The kit's tt Liberty file supplies the header (units, thresholds, slew derate, driver waveform, operating conditions), each cell's pins, function and index grid, and serves as the reference that the fresh tables are compared with.

Ageing follows the threshold-shift model of the reference documents. At each input vector a DC operating point decides which PMOS devices are stressed (gate low against a high source, Vgs < -VDD/2). Every MOS gate gets its own series source `VSH_<device>`, set to the shift dVth for a stressed PMOS and to 0 otherwise, which raises the magnitude of that device's threshold by dVth. The aged netlists are written per cell, vector and level, and the same files are characterised and signed off.

## Set-up

Two commands do all the set-up on a machine with the tools below. The first builds the virtual environment, characterises the ci cells (inv_1, nor2_8, xnor2_1, and2_2 and buf_1), writes the libraries and ranks the cells against inv_1. The second passes the tests.

```
make run
make test
```

`.ci/run` calls `make test`, round-trips the kit's tt file and one ccsnoise file, runs the OpenSTA round-trip proof, then calls `make run`, runs the characterisation a second time from the result cache (where it must start no simulation), runs the pin capacitance proof, the worst-vector selection check, the validation check and the mapping check, calls `signoff run` on the three configurations (fresh, vectors and aged), and prints the pending list.

| Tool | Used for |
|---|---|
| Python 3.11 with `lark`, `numpy` and `scipy` (installed into `.venv` from PyPI) | Liberty and function parsing, the flow, PCHIP interpolation of the shift tables |
| ngspice 45 | every simulation |
| the sky130A kit under `$PDK_ROOT` | netlists, device models, the tt Liberty header and grids |
| `signoff` | the project's sign-off, which simulates the written libraries again |
| OpenSTA (`sta`) and Yosys | read the written libraries inside `signoff`, time the round-trip proof, and map and time the adder of the mapping check |
| pytest with pytest-xdist (installed with the tests) | the unit tests, on two workers |
| liberty-parser 0.0.29 (installed with the tests) | the peer that reads the same Liberty files for the round-trip report |
| matplotlib (the `plot` extra, installed with the tests) | the histograms of `reports/fresh/` and `reports/ranking-*.png` |

`signoff` is a tool the project needs. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

## Outputs

| Path | Contents |
|---|---|
| `build/lib/fresh/tt.lib` | fresh tt library of the characterised cells; a timing group left out here (nor2_8 B-Y/!A in the ci run) leaves its cell in the fresh and vector libraries, so OpenSTA times no path through that pin and gives no warning |
| `build/lib/vectors/bti_<level>mV.lib` | one variant a cell and input vector (`<cell>__v<bits>`, inputs in Liberty pin order), the fresh tables times the factor tables, at 17.2, 34.3 and 51.5 mV and at the unseen 25.8 mV |
| `build/lib/factors/bti_<level>mV.lib` | the factor tables (1 + shift / fresh value on the fresh grid) of each variant and level |
| `build/lib/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_<level>mV.lib` | the aged library of each level, which users take: the fresh library with each arc edge's delay and transition tables from its worst vector |
| `build/netlists/<corner>/<variant>.sp` | the shifted netlist of each variant at each level, with numeric shift sources |
| `build/shifts.json` | the shift tables of every arc edge, shared run and level on its class's direct-run grid, with their fresh values, every grown grid's rounds and worst held-out point, and each pair's run class with the devices taken as off |
| `build/summary.json` | stressed devices and shared runs per vector, written grids, pin capacitances, %aging per arc edge, vector and level, the worst vectors, the ranking, the time of each stage |
| `build/cache/` | raw ngspice output of every session, by key |
| `build/omitted.txt` | timing groups left out because a point failed, a refinement's cap was reached or the validation missed, with the first failing point or the worst miss |
| `build/mapping.json` and `build/mapping/` | written by `quill-derate check mapping`: the cells of each library's mapping of the adder, the factor libraries OpenSTA read, the `co` path on the fresh and aged libraries summed again from the tables, and Yosys's and OpenSTA's logs and netlists |
| `build/validation.json` | the validation's worst point per cell and level, its floors, the review points and the misses; `build/validation/points.json` holds every judged point and `build/validation/lib/` the vector and factor libraries at 8.6 and 42.9 mV, written only to be judged, and, when a miss is left out, the judged libraries of the written levels as they were before |

Three libraries of the last recorded run are committed as samples (`samples/fresh/tt.lib`, `samples/vectors/bti_51p5mV.lib` and `samples/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib`), and signoff's `rebuilt` check holds each new build to them. `reports/ci-cells.md` holds the figures of that run, written by `quill-derate report` after `signoff run`.

## Commands

| Command | Does |
|---|---|
| `quill-derate kit` | prints the kit header, and the pins, functions and grids of a cell set (with `--variants`, signoff's include of the set's vector library, `signoff/vectors.SET.toml`, and with `--aged`, that of its aged library, `signoff/aged.SET.toml`, each printed whole or, on an error, not at all) |
| `quill-derate kit --set SET --aged [--build BUILD [--pending signoff/pending]]` | signoff's include of the set's aged library, with `--build` without the cells that an aged library of that build leaves out (section Cell sets) |
| `quill-derate run --set ci [--review-points signoff/pending] [--cell-list TOML]` | fresh characterisation, stress analysis, the direct-run grids of every pair at 17.2, 34.3 and 51.5 mV, the validation (with the `quill:point` rows of the pending list named), the fresh, factor, vector and aged libraries, and the ranking |
| `quill-derate check validation` | reads `build/validation.json`: every cell is judged at every level of its set, every miss is left out of the written libraries, a review point's row stands exactly while its point misses, and every such row of the set's cells was run |
| `quill-derate bench aged --cell CELL` | signoff's bench of an aged cell: the aged library at `$SIGNOFF_CORNER` against direct runs from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, printing `worst_bound_ratio` and `worst_aging_error_pp` |
| `quill-derate report --validation SET BUILD "RUN"` | writes the set's section of `reports/validation.md` from the build's `validation.json` |
| `quill-derate age` | the aged libraries again from the fresh and vector libraries of a build, at the levels the run wrote (`build/summary.json`; `--levels` chooses among them); the earlier aged libraries are removed first, so the aged folder holds exactly the new ones, or none when `age` fails |
| `quill-derate rank --set SET --made-by "..." --report reports/ranking.md [--with-build] [--pending signoff/pending]` | the ranking of the set's cells against inv_1 from a build's aged libraries at the levels the run wrote, written as the set's section of the report with its histogram `reports/ranking-SET.png`; a cell of the set that a library leaves out is named and not ranked at that level where the pending list covers its `@aged_` rows in `build/omitted.txt`, a level whose library leaves out inv_1 has no ranking, and an unlisted missing cell fails with nothing written |
| `quill-derate check mapping` | maps an 8-bit adder with every Liberty file the run in `build` wrote, reads in OpenSTA those that signoff does not read, times the adder fresh and aged and sums one path again from the tables; writes `build/mapping.json` |
| `quill-derate report --mapping BUILD "RUN"` | writes `reports/mapping.md` from the build's `mapping.json` |
| `quill-derate check worst` | reads the built aged, vector and fresh libraries and confirms that each arc edge's tables and comment are those of the vector with the largest %aging |
| `quill-derate study --set ci --report reports/pair-grids.md --points build/study/held-out.csv` | grows each run class's direct-run grid as `run` does and compares the interpolants on the held-out points of the final grids; the csv lists r and the floor of every held-out point |
| `quill-derate classes --set SET` or `--cells CELL ...` `[--each]` | runs the stress analysis of the cells (any cell of the kit) and prints each cell's shared runs, timing groups, pairs and run classes, and with `--each` every class with its devices taken as off |
| `quill-derate run --set ci --cached-only` | the same from the result cache, failing where a session is not in it |
| `quill-derate budget --ci-log LOG --made-by "..."` | writes `reports/ci-budget.md` from a `.ci/run` log and its build |
| `quill-derate report --made-by "..."` | writes `reports/ci-cells.md` from `build/summary.json`, `build/shifts.json` and signoff's reports |
| `quill-derate check aged-edge` | xnor2_1 A-Y/!B at A=0 and B=0, fastest slew, largest load: the rise shift must be positive and larger than the fall shift |
| `quill-derate check omitted` | every timing group in `build/omitted.txt` must stand on `signoff/pending` as `CELL:ARC` |
| `python -m quill_derate.idvg` | Id-Vg proof of the shift source on one `pfet_01v8_hvt` |
| `quill-derate lib roundtrip FILE...` | parses, writes and parses each file again and compares the trees |
| `quill-derate lib roundtrip --kit-corners [CORNER...]` | the same on the kit's corner files (every one, or those named), with liberty-parser beside it |
| `quill-derate lib edit IN -o OUT --set PATH VALUE --delete PATH` | sets or deletes simple attributes by path, for example `cell(sky130_fd_sc_hd__inv_1)/pin(A)/capacitance` |
| `quill-derate lib subset IN CELL... -o OUT` | keeps the header and the listed cells in their original order |
| `quill-derate lib split IN -o DIR` and `lib merge FILE... -o OUT` | one file a cell with the whole header, and one library from such files |
| `quill-derate lib scale IN FACTORS -o OUT` | multiplies each table by its factor table |
| `quill-derate check capacitance` | nor2_8 pin A's written capacitance against a DC sweep of AC analyses, within 1 % |
| `quill-derate report --fresh SET FOLDER "RUN"` | writes `reports/fresh.md` and its histograms from signoff's fresh run of each set |
| `quill-derate report --full-log LOG --workers N --made-by "..." --output reports/full-set.md [--with-build --build DIR]` | writes the full set's section from a run log whose lines lead with the epoch second, with the stages and the grids per cell of the finished run in DIR |
| `quill-derate check roundtrip-sta` | times a small design on the kit's tt file and on its rewrite in OpenSTA; the slacks must be identical |

`--kit` names the kit (`sky130hd`, the only one); any other name is an error.

## Method

Arcs come from the Liberty function of each output. Every assignment of the side inputs under which the related input toggles the output gives one timing group with `related_pin`, `timing_sense` and `when` (nor2_8 has A when !B and B when !A). Each point is two transients, one for each edge of the related pin, each from its own operating point. The input is a linear ramp whose 20 to 80 % time is the index slew times the slew derate. Delays are taken at the header's input and output thresholds, and transitions between the slew thresholds. The step is capped at 2 ps (growing with the load), because ngspice's own step control left output slews of a few tens of ps about 5 % long.

Pin capacitance is the charge delivered by the input source over one edge divided by the swing, at the kit's fourth slew and smallest load, the largest over the pin's arcs. It is measured in a session of its own, one point an arc. A point whose measurement fails is recorded as failed, and its timing group is left out of the library and listed in `build/omitted.txt`. CI fails until each such group stands on `signoff/pending` under the key `CELL:ARC` (for example `sky130_fd_sc_hd__nor2_8:A-Y/!B`) with its reason.

The fresh grid is the kit's 7 x 7 grid of each cell with every interval's geometric midpoint, the dense 13 x 13 grid, and in every dense cell two more points, at the geometric one-third in slew and in load and at the geometric two-thirds in both (457 points a timing group, all simulated in the fresh sessions). The written grid starts from the kit's grid. Every simulated point off it is read bilinearly from the written grid's nodes, and a point whose reading misses its simulated value by more than 2.5 % or 1 ps adds a coordinate. Once the shift tables exist, a point also adds one where the %aging read from the aged and fresh tables (100 x S_t / F_t, the shift and the fresh value both read from the grid) misses the point's own (its simulated fresh delay and its shift read from the pair grid as the factor tables read it) by more than 0.4 percentage point, for any shared run at 17.2, 34.3 or 51.5 mV. The error is linear in the shift, so the unseen levels between them are held too. %aging is judged only where the point's fresh delay is positive and at least its floor, 1000 times the largest repeatability of the pair grid's held-out points in the grid cell around it, and a point under the floor is judged on the delay rule alone. Each step adds one coordinate for the largest miss as a share of its allowance, a point off the grid in one axis before one off in both. A dense node adds its own coordinate (its slew where it is off in both). A third point takes the axis where the written tables bend more around it (PCHIP against linear interpolation of the written nodes, as the pair grids choose; for %aging the shift's bend plus the fresh bend times shift over fresh) and adds its dense cell's nearer coordinate on that axis, or the farther one. Where both are written, the point's own slew or load becomes a new dense row or column: one more fresh session a cell simulates its nodes and the third points of the two new dense cells, the row joins the written grid, and both rules are judged again on the grown grid. A written grid never passes 14 x 14. A timing group whose grid would pass it is left out and listed in `build/omitted.txt` with its worst miss, its fresh delay, floor and %aging. By the delay rule it leaves every library. By the %aging rule it leaves the vector and factor libraries of every vector that stresses a device, and its cell leaves every aged library, while the fresh library, whose tables met the delay rule, keeps it. A vector that stresses no device keeps the group, since its factors are exactly 1. The validation judges the group's vector tables before they leave (section Validation). `build/summary.json` records both refinements of every timing group (`fresh_refinement`, `aging_refinement`) with each coordinate added and each new dense row.

The written header holds the kit's header values that were read and matched (units, thresholds, slew derate, operating conditions, voltage maps and the other library attributes) and the tables that the project computes. The wire-load models, the power and constraint templates and any template that no written table uses are left out, because the library holds no such data. The ramp's `normalized_driver_waveform` is computed from the slew thresholds and the derate: at an index slew s and normalised voltage v the time is s x derate x v / (upper - lower), so 0.01 ns at 0.5 gives 0.01 x 0.5 / 0.6 ns with the kit's 20 and 80 % thresholds.

Leakage and internal power are not characterised in release 1.

## Aged tables

Vectors whose stressed sets are equal have identical shifted netlists, so they share one direct run, named after its first vector, and a vector that stresses no device has a shift of exactly zero and no run. `quill-derate run` prints the sharing of each cell, and `build/summary.json` keeps it.

A pair is one timing group of one shared run with both its edges. Within a timing group, the pairs fall into run classes. A device stays off through the group when its gate lies within a tenth of the corner's supply of its off rail (a PMOS gate at VDD, an NMOS gate at ground) at both end states of the arc, the `when` state with the related pin low and with it high, whose operating points the stress analysis already has. Pairs whose shift maps (device to shift) agree on every device that does not stay off form a class, because a stressed device that stays off changes nothing but its leakage. Only the class's first run, the one of the lowest vector index, grows a direct-run grid, and every member takes its shift tables. `quill-derate run` prints the pairs and classes of each cell. The classes come from the operating points alone and never from results, so a class is never split, and a device wrongly taken as off is caught where the validation or signoff simulates the member's own netlist (section Validation).

The representative's grid starts from the kit's slew and load positions 1, 3, 5 and 7, and every cell of the grid holds two held-out points, one at the geometric one-third in slew and in load and one at the geometric two-thirds in both. A grid point is run at dvth = 0, 17.2, 34.3 and 51.5 mV at the deck's time step, and a held-out point at dvth = 0 and 51.5 mV at the deck's time step and at half of it. A held-out point is met when the shift that PCHIP reads from the grid gives the aged delay or transition within 2.5 % or 1 ps and, for a delay at least 1000 times its repeatability r (the shift's change between the two time steps), %aging within 0.4 percentage point. Where a point misses, its slew or its load joins the pair's grid, in the axis where PCHIP and linear interpolation of the grid's shifts disagree more around it (slew on a tie). Every miss of a round adds its position at once, and the next round runs the new rows and columns at every level and the held-out points of the new grid cells. A pair is done once every held-out point of its grid is met, so every interval of a final grid holds a met held-out point.

A pair is left out, and its timing group with it from every vector of every run of its class, when its grid would pass 14 x 11 positions (the one grid that the earlier study needed for every arc, `reports/grid-study.md`), when a held-out point would sit at a validation position (kit position 1.25, 3.75 or 6.75), or when any of its points fails at any level or step. No shift is then filled in. The group is listed in `build/omitted.txt` under the key `VARIANT:ARC@CORNER` (for example `sky130_fd_sc_hd__nor2_8__v00:A-Y/!B@bti_51p5mV`) with the worst held-out miss or the failing point, and it must stand on `signoff/pending` like a fresh omission.

A round runs the points that a cell's growing pairs lack, both time steps included, in blocks of whole shared runs of at least 200 points, so most rounds are one session of the cell. Each session sets the shift sources of a run with `alter` whenever its setting changes. At dvth = 0 every shift source is 0 and the netlist is the same for each run of the cell, so the cell's runs share that value at a point and time step. The shift of a point, D_aged - D_fresh, thus takes its fresh value from the same netlist, point and time step, mostly in the same session. The rounds of every cell and the fresh sessions share one pool, and a cell's next round is queued as soon as its last one has finished, while other cells' sessions go on. A free worker takes a session of the cell (or of the fresh stage) that has started the fewest points so far, its largest first, so a cell with small rounds is not held behind the large rounds of another. The rule is deterministic, so the same inputs give the same grids and sessions, and a second run takes every session from the cache. `build/shifts.json` holds each grown grid (values and kit positions), rounds and worst held-out point, and each pair's class and the devices taken as off (`classes`), and a member's shift tables name the run they are taken from (`taken_from`). `reports/ci-cells.md` gives the pairs, classes and grid points per cell, the grid sizes (least, median and largest), the rounds, the aged points and session seconds, the session starts and the worst held-out share of each grown grid with its members.

`quill-derate study` grows the same grids (from the cache after a run) and compares PCHIP, PCHIP of the shift over slew, and bilinear interpolation on every held-out point of every final grid. `reports/pair-grids.md` gives the grid sizes, the misses and worst share of each interpolant, and r and the floors per cell, and `--points` lists every held-out point.

A shift is interpolated onto the fresh written grid along slew and then along load by scipy's `PchipInterpolator` in the index values, and linearly in dVth for the unseen 25.8 mV, with a shift of 0 at 0 mV. It is never extrapolated. The factor on the fresh grid is 1 + shift / fresh value, written as a factor library for each level, and the vector library is the fresh tables times the factor tables by the rule of `lib scale`. Pin capacitances of the vector libraries are the fresh ones.

%aging of an arc edge at a vector and level is the summed shift over the summed fresh delay on the selection grid (kit positions 1, 3, 5 and 7, which every pair's grid holds), both from the pair's direct runs at the deck's time step, and it is exactly 0 for a vector with no stressed device. `build/summary.json` keeps it under `aging`.

## Validation

The scaled aged tables are judged against direct aged runs at levels and points that no table was made from. The points lie at kit positions 1.25, 3.75 and 6.75 in slew and in load (nine a timing group), which are the geometric one-quarter point of kit interval 1-2 and the three-quarter points of intervals 3-4 and 6-7. The dense fresh grid holds the kit's positions and their midpoints, the refinements choose from those and from the one-third and two-thirds points of dense cells, and the pair grids grow by thirds from positions 1, 3, 5 and 7. The dense grid and its thirds lie on sixths of a kit interval, so they never reach these positions, but the start grid's thirds move with the kit's steps. Before any run the validation therefore fails when one of its slews or loads, the review points' included, equals a kit value, a dense midpoint, a third of a dense interval, a start position or a third of a start interval (relative tolerance 1e-9), and it names the cell, the axis, the value and the coordinate. A pair whose later held-out point would sit at a validation position is left out, as described above. Before judging, the validation fails again when one of its slews or loads is an index value of a written fresh table of the cell or a coordinate of one of its pair grids, compared both as computed and as the Liberty writer prints it. The levels and vectors follow the set's validation plan in the cell list (section Cell sets):

| Set | Every arc edge and vector | Each arc edge's worst vector |
|---|---|---|
| ci (no plan named) | 8.6, 25.8 and 42.9 mV | 17.2, 34.3 and 51.5 mV |
| full | 25.8 mV | 8.6, 17.2, 34.3, 42.9 and 51.5 mV |

Each point runs at dvth = 0 and at its level in one session, at the deck's time step and at half of it, one session a shared run. The first phase (every vector, and the review points) shares the pool with the fresh and aged sessions. The worst vectors are chosen from the written vector libraries as `age` chooses them, and their sessions run once the libraries are written. The vector libraries at 8.6 and 42.9 mV are written under `build/validation/lib/` only to be judged, so every judged value is read from a written file, bilinearly on its grid as OpenSTA reads it. Every miss, and every timing group that the %aging refinement left out, is then left out of the vector and factor libraries of the written levels. Those libraries are first copied there as judged, so the tables of every miss stay beside the points that judged them.

| Figure | Bound |
|---|---|
| delay and transition of the scaled table against the direct aged run | 5 % or 2 ps, whichever is larger |
| %aging read from the scaled and fresh tables against the direct runs' (D_aged - D_fresh) / D_fresh | 1 percentage point, where the direct fresh delay is at least the point's floor |

The floor of a point is 1000 times its repeatability r, the change of its shift between the two time steps. The 1 pp is split into 0.4 for the shift's interpolation, 0.4 for the written grid and 0.2 for measurement, and the validation reports each part at the worst point. A timing group of a vector that misses is left out of that vector in every written vector and factor library, and its cell out of every aged library, and listed in `build/omitted.txt` with its worst miss, so it must stand on `signoff/pending`. Every vector of its run class is left out with it, since they share one table. The validation runs every shared run on its own netlist, members included, and a member that misses where its representative was judged and met is named as a miss of the class rule, with the devices that the rule took as off (`class_rule` in `build/validation.json`). A vector with no stressed device is judged against the dvth = 0 runs. `reports/validation.md` gives the worst point per cell and level of each set and names the run.

A `quill:point` row of `signoff/pending` names a point that missed in a review (cell, vector, pin, edge, slew and load). `--review-points signoff/pending` runs each such point of the set's cells at 17.2, 25.8, 34.3 and 51.5 mV, every level with a written vector library, on every timing group of its pin. A review point that misses shows a model that misses, so it leaves its vector's timing group out exactly as a miss of the fixed points does (and with it the cell out of every aged library), under the reason `review point KEY: ...`. Each run judges the point again on its own tables before anything is left out, and its row leaves the pending list in the run whose tables meet it. `quill-derate check validation` fails while a met point keeps its row, a missed one has none, or a missed one's timing group is still written, which it reads from the point's own records as well as from the list of misses. A point whose timing group the %aging refinement left out is judged on the tables as they were before, so its row gives its error. A point whose timing group the delay rule left out of the fresh library has no table to be judged on, so it stays missed.

signoff cannot simulate an aged library, since each arc edge comes from its own vector. Each aged cell therefore has a bench (`aged_<cell>` in `signoff/aged.SET.toml`) whose command, `quill-derate bench aged`, reads each timing group's comment for its worst vectors, shifts signoff's own netlist of the cell, runs the nine points of each arc edge at dvth = 0 and the corner's level from signoff's header, and prints `worst_bound_ratio` and `worst_aging_error_pp`, each held at most 1 by a `[[spec]]` row.

## Worst vector, aged libraries and ranking

An arc edge is one delay table of a timing group (`cell_rise` or `cell_fall`) with its transition table. For each arc edge and level, `quill-derate run` (and `quill-derate age` on its own) reads the written fresh and vector libraries and sums, over the selection grid, the vector's delay less the fresh delay and the fresh delay itself. The vector with the largest ratio of the two sums is the worst, and a tie goes to the lower vector index. Reading the written tables keeps the choice exact against any tool that reads the same files. The aged library of the level is the fresh library with each arc edge's delay and transition tables taken from its worst vector, and a `comment` in the timing group names the vector and its %aging for each edge (and2_2 A at 51.5 mV in the ci sample reads `cell_rise v11 +5.807340 %, cell_fall v00 +5.584491 %`). An inverter's fall is not slowed by any vector at 51.5 mV, so its `cell_fall` comes from the unstressed vector 1 at 0 %. A cell with a timing group that some vector lacks, that the fresh library left out, or whose aged tables the %aging refinement left out, is left out of the aged library whole, because a cell kept with an input that has no arc lets OpenSTA drop every path through that pin without a warning, while a missing cell stops the link of any netlist that uses it. Each such timing group is listed in `build/omitted.txt` under `CELL:ARC@aged_<corner>`, so it must stand on `signoff/pending` (a row's key may hold `*`). The aged libraries are written at 17.2, 34.3 and 51.5 mV and at 25.8 mV, whose vector library comes from interpolated shifts.

`quill-derate check worst` is the selection check, written apart from `src/quill_derate/worst.py` in `src/quill_derate/worst_check.py`. It pairs each aged library with the vector library of its level, recomputes every vector's %aging of every arc edge, and fails when an arc edge's tables or comment name another vector, when a cell is kept although one of its timing groups is left out (by a vector, or by the run's record of what it left out of the fresh library and of the aged tables) or is missing although none is, when any other attribute differs from the fresh cell, or when a library is missing or does not parse. The planted fault `tests/faults/least_aged.patch` makes the selection take the least-aged vector, and signoff's `faults` check on aged-ci requires this check to fail on it.

A cell's %aging at a level pools its arc edges: the summed shift of every `cell_rise` and `cell_fall` table of the aged library over the selection grid, divided by the summed fresh delay there, so a cell with more arcs does not rank higher for that reason. `quill-derate rank` ranks the cells by it at each level, gives each cell's ratio to inv_1 (above 1, inv_1 underestimates the cell), the spread between the least and the most aged cell, and a histogram of arc-edge %aging per cell (`reports/ranking-ci.png` and `reports/ranking-full.png`). `reports/ranking.md` holds a section for each set and names the run that made it.

## Cell sets

`src/quill_derate/cells.toml` lists the cells and the sets each belongs to, and a `[[set]]` entry for each set:

| Key | Meaning |
|---|---|
| `name` | the set's name, as `--set` takes it |
| `ring` | the path ring's cells in loop order, starting at a cell of role `enable` (and2_2), each a cell of the set |
| `no_ring` | in place of `ring`, the reason the set has no ring, for the path check (not built yet, `quill:step:path`) to give when it refuses the set |
| `validation.every_vector_mv` | the unseen levels at which every vector is judged; each arc edge's worst vector is judged at every other level of 8.6 to 51.5 mV, and a set that names no plan judges every vector at 8.6, 25.8 and 42.9 mV |

A cell's `role` is `buffer` (buf_1, which ABC's mapper needs in every library it maps) or `enable` (and2_2, the ring's enable gate). Every set must hold a cell of role `buffer` and name its ring or give `no_ring`, and a plan must hold 25.8 mV (the full set's rule, below which a plan would judge less) and no level other than 8.6, 25.8 and 42.9 mV. `quill-derate run` checks all of this before it reads the kit, and a fault fails with the file and the set. A new set therefore needs an edit of this file alone, and `--cell-list TOML` runs a set from another list (`.ci/run` runs the made-up set `sample` of `tests/cases/cells/sample.toml`, with the ci run's review points, from the ci run's cache to its validation and beyond).

The ci set (inv_1, nor2_8, xnor2_1, and2_2 and buf_1) is what CI builds. The full set adds a221oi_1, o211ai_2, fa_2 and mux2i_4 and is run on eight workers with `quill-derate run --set full`, which runs the shift sessions of every stressed set of every cell. `signoff/fresh.toml`, `signoff/vectors.toml` and `signoff/aged.toml` judge either set with no edit between them: `signoff run signoff/fresh.toml` takes the ci set and `-D set=full` the full set, each through its own include (`signoff/fresh.ci.toml` and `signoff/fresh.full.toml` list the cells, `signoff/vectors.ci.toml` and `signoff/vectors.full.toml` the variants and their netlists, and `signoff/aged.ci.toml` and `signoff/aged.full.toml` the cells and benches). The vector and aged includes are, byte for byte, what `quill-derate kit --set SET --variants` and `--aged` print, the ci set's with the `rebuilt` check of its committed sample. With `--build BUILD`, `--aged` drops a cell that an aged library of that build lacks, with its bench (which could only fail), names it in a comment, and fails unless the pending list (`--pending`, by default `signoff/pending`) covers each of the cell's `@aged_` lines in `BUILD/omitted.txt`.

An aged library takes each arc edge from its own vector, so no one netlist stands for an aged cell, and signoff's `arcs` check cannot simulate it. Each aged cell therefore names a bench (`aged_<cell>`) that stands in for its logic and arcs, while signoff's `liberty` check reads the aged libraries in OpenSTA and Yosys, checks pins, conditions and senses, and fails on any warning. The benches compare the aged tables with direct aged runs at the nine validation points of every arc edge (section Validation). Only the ci set has committed samples for signoff's `rebuilt` check, and the figures of a full run are kept in `reports/fresh.md`, `reports/pair-grids.md`, `reports/full-set.md` and `reports/ranking.md`.

`reports/fresh.md` gives the median error against the kit's tables per arc class and per cell for each set, from signoff's `models/reference.tt.csv`, with a histogram of each class (`reports/fresh/*.png`, drawn with matplotlib). It is written by `quill-derate report --fresh SET SIGNOFF_FOLDER "RUN"`, once for each set.

## Pin capacitance proof

signoff compares pin capacitance with its own simulation only within a factor of 1.35, so `quill-derate check capacitance` measures the written `rise_capacitance` and `fall_capacitance` of nor2_8 pin A a second way. The pin's DC level is swept from 0 to VDD in 10 mV steps, with the side inputs at the arc's sensitising state and the output at the kit's smallest load, an AC analysis at 100 kHz at each level gives the small-signal capacitance, and the trapezoid rule integrates it into the charge over the swing. Charge is a function of state, so this and the transient's integral of the input current both give the change of the pin's charge between the same two settled states. They can differ only by the transient's integration error and the sweep's quadrature error, and the bound is 1 %. A lost factor of 2 or a wrong swing would move the figure by tens of percent.

## Decks, sessions and the cache

The decks are templates in `src/quill_derate/spice/`: `circuit.sp` (the cell with its supplies, input sources and loads), `delay.sp` (delay and transition), `capacitance.sp` (pin charge), `op.sp` (operating point at every input vector) and `idvg.sp` (the Id-Vg proof). The models are the kit's `tt` section written into the deck as its own lines. The section's `.param` lines and its `.include` lines are read from `sky130.lib.spice` when the deck is made, in their order, with each include resolved against the library file's folder, so nothing of the kit is retyped. `.lib FILE tt` would make ngspice read the whole library file for one section: an empty session took 11.0 to 12.6 s that way against 0.50 to 0.86 s with the section's own lines, by the medians of `reports/model-lines.md`, with equal printed values in every session compared there. A section that is missing or never ends, an include that does not exist, a nested `.lib` and any other card inside the section are errors that name the file and line.

Each ngspice process runs one session on one thread (`-b`, no `.spiceinit`, `set num_threads=1`, `set rndseed=1`) in a run folder of its own. The circuit and its models are built once a session. Its control block sets every value of a point with `alter` on the instance it belongs to (the load capacitor, the input source's `pulse` vector and each shift source's `dc`), runs the transients, prints one `QD` line an edge with the measured values, and ends the point with `destroy all`. `alterparam` with `reset` would rebuild the circuit and its models at every point, which took 47 to 70 % of a session's time. A stage runs its sessions in a pool of one worker a core (`--workers` sets another count), and no limit is set in seconds.

Each delay transient keeps its time step and stop time as the arguments of `tran` and ends early, through a control-block `stop when` condition, once the switching output has crossed its far slew threshold (80 % rising, 20 % falling) and the related input has crossed its delay threshold. The condition is set again for every transient (`delete all`, then `stop when`), so it follows the point's own output and edge. A `.meas` card in the deck could not do that, because cards are fixed when the deck is read and a card on an output that does not switch never fires. The input condition keeps a negative delay measurable, since there the output crosses before the input does. Up to the stop the run is the same as a full one, so the printed values are too, and the `QD` line carries the time each transient ended (`e1`, `e2`). A point whose output never crosses fails its measurements, whether the transient runs to its stop time or, where the output already sits past its far threshold, ends once the input crosses. The pin-charge, operating-point and Id-Vg decks never stop early, because the charge integral runs to the stop time and one cut short reads low with no error.

ngspice's analysis time runs on over a session, so a transient's own time is the difference of the running totals that `rusage time` prints before and after it. A session also prints `rusage totalcputime` before its first point, the elapsed time since ngspice started, which is the session start (the program, the models and the circuit). `reports/ci-budget.md` gives its mean per cell.

`tools/deck_values.py` runs chosen sessions without the cache and writes their printed values and times as JSON (`run --stage fresh` for a set's fresh stage, `run --stage shift` for each cell's first round of direct runs, or its first session with `--first-block`). It takes its `quill_derate` from the import path, so `PYTHONPATH=OLD/src` runs an older checkout with the same script. `report --pair TITLE BEFORE AFTER --made-by "..."` compares two such runs value by value, fails on a session, point or field that the newer run lacks, and gives the time of a transient, of an empty session and of the rest of a point per cell. `report --outputs TITLE BEFORE AFTER` compares every printed value of every session that ran in two builds (`runs/`, `idvg/` and `capacitance/`), paired by run folder, and `--builds` compares their libraries and shift tables byte by byte. `reports/deck-repair.md` and `reports/model-lines.md` were written by it.

Aged runs take one netlist a cell in which every MOS gate has a series source `VSH_<device>` at 0 V. A shift session sets every source with `alter @v.xdut.vsh_<device>[dc]` when its setting (run, level and time step) changes. The numeric netlist of each variant and level, which signoff simulates, is written by the same code. Fresh runs are split by timing group: a block holds whole timing groups and at least 200 points, so fa_2's eighteen groups run as nine sessions of two groups and share the cores.

Every session's output is kept in a result cache (`build/cache`, or `--cache DIR`), under a key that hashes the deck, every file it includes in turn (the netlist, the model files of the section and each file they include), the output of `ngspice --version` and a digest of the measurement code. Included files enter the key by content, so a moved build still hits. Only an output that ends normally and parses is stored. It is written under a temporary name, renamed into place and ended with a marker line, and an entry without its marker is run again. A second `quill-derate run` with nothing changed starts no simulation and prints `sessions: 0 simulated`. `--cached-only` turns a miss into an error, as CI's second run uses it, and `--no-cache` simulates everything and stores nothing.

`reports/ci-budget.md` holds the measured time of each step of `.ci/run` on two cores against the architecture's budget, with the mean and worst time of one transient and the mean session start for each ci cell. `quill-derate budget --ci-log LOG --made-by "..."` writes it from the log of a `.ci/run` and the summary of its build. `--before-log`, `--before-build` and `--before-made-by` set an older run's figures beside them, and `--before-starts JSON MADE_BY` its session starts as `tools/deck_values.py` measured them.

## Progress and failures

`quill-derate run` prints one line for every finished ngspice session as it ends, with its stage, session, points, seconds, and the sessions done against those queued so far (a round is queued when the cell's last one has ended, so the total grows), and a line for each round that a cell has judged. A line of the `make run` of 2026-12-20 on 8 workers reads `fresh: session sky130_fd_sc_hd__nor2_8, 338 points, 236.4 s, ok, 2 of 2 sessions`.

A session whose ngspice exits with a non-zero status, is killed by a signal, stops before its end marker, or reports that an `alter` named an unknown instance or parameter (which ngspice answers with status 0, keeping the old value) stops the run. The sessions not yet started are cancelled, the error names the session, the exit status and ngspice's first error line, the command exits non-zero, and no library is written. Libraries and summaries of an earlier run are removed when a run starts, so a failed run leaves none behind. A failed measurement inside a session that ends normally is not a session failure: it fails its point, as described above.

Before any simulation the run checks every cell of its list, and one message names each cell it refuses, with exit status 2. A cell is refused when the kit's tt Liberty lacks it, when it holds an `ff`, `latch` or `statetable` group (sequential cells are not characterised), when an output is three-state, when a port of its subcircuit is neither a pin nor a supply, or when its functions give no arc or cannot be read.

Ctrl-C (SIGINT to the run's process group, or to its main process alone) stops a run or a study at once. The queued sessions never start, each worker ends its running ngspice and exits, and the cache entries stored before the signal stay, while a session cut short stores nothing. The run prints one line, which read `interrupted: 7 sessions finished, 15 cancelled (2 of them ended while running)` when a ci run on two workers was interrupted after 45 s on 2026-12-21, removes whatever libraries and summaries it had written, and exits with status 130. SIGTERM and SIGHUP do the same with status 143 and 129, and a signal that the run was started with ignored (as under `nohup`) stays ignored. A second run takes the finished sessions from the cache.

## Liberty files

The parser is a lark LALR grammar in `src/quill_derate/liberty/`. Its tree holds groups, simple and complex attributes and `define` statements in source order, so a parse, write and parse gives an equal tree. A number read from a file keeps its source text, and a number the project computes is written with seven significant digits. A table is any group that holds `values`, and its size must be the product of every `index_1` to `index_4` present, as the ccsnoise `vector` groups need. Comments and stray semicolons are dropped, and `lib roundtrip` lists each with its line and counts them.

A missing file, a syntax error (with line and column), a table whose size disagrees with its indices and a non-numeric table entry are errors. The command then exits with status 2 and writes nothing. A round-trip whose trees differ exits with status 1 and names the first differing node. `--output DIR` writes each rewrite only once every file has passed.

`--kit-corners` takes the kit's sky130_fd_sc_hd corner files, each in a process of its own, and by default also reads each file with liberty-parser and compares the two trees group by group (cells, pins, attributes and every table value). The tt file is then parsed five times by each parser for the speed comparison. `reports/liberty-roundtrip.md` was written by this command with `--report`, and names the command and the date of its run. CI round-trips the tt file and the ff ccsnoise file without the peer.

A path step is a group kind with its name in parentheses, `kind[N]` for the Nth group of a kind (from 1), or a bare kind where the group is the only one of its kind, as for the `timing` group of a one-input cell. `subset` fails on a cell the library does not hold. `split` writes one file a cell, each holding the whole header, and `merge` puts such files under the header of the first. Each one-cell file must be under 50 KB (50,000 bytes). In merge the units, `operating_conditions` and `default_operating_conditions` must be present and equal in every file, a template present in two files must be equal in both, and a template that only a later file holds joins the header. A file of 50 KB or more, a second copy of a cell or a disagreement is an error that names the file.

`lib scale` matches each factor table to the table at the same cell, pin, timing group (told apart by `related_pin`, `when`, `timing_type` and `timing_sense`) and table kind. The template names may differ. On an equal grid the scaled table is the product of the two. On another grid the shift (factor - 1) x D is formed at each factor point, with D read from the table by bilinear interpolation in the index values, and the shift is interpolated bilinearly onto the table's grid and added. This keeps a delay that crosses zero between two factor points right, where an interpolated factor would not. A point outside the other grid takes the nearest interval extended, and each such point is printed with its cell, table and indices. A factor table without a table to scale is an error, and tables without a factor table are left as they are and counted. Tables of more than two indices are not scaled.

An error in any `lib` command (an unreadable input, a bad path, a failed rule) exits with status 2 and writes nothing.

The OpenSTA proof maps a small accumulator (`src/quill_derate/path/roundtrip.v`) onto the kit's tt file with Yosys, constrains it with `roundtrip.sdc`, and times it with `report_checks` (`roundtrip.tcl`) once on the kit's file and once on its rewrite. Every slack and every line of the two reports must be identical. Any warning from Yosys or OpenSTA fails the proof, except abc's two notes on a combinational network and on multi-output cells.

## Mapping

A written library is only useful to a synthesis flow if Yosys can map a design with it, and ABC's mapper stops with "ABC failed with status B" on a library that holds no buffer. buf_1 is in both sets for that reason, with the role `buffer` in `cells.toml`, and it is characterised, aged, signed off and ranked like any other cell.

`quill-derate check mapping` maps an 8-bit adder with carry-in (`src/quill_derate/path/add8.v`) with every Liberty file the run wrote: the fresh library, the factor, vector and aged libraries at every written level, and the factor and vector libraries that the validation writes at 8.6 and 42.9 mV. Yosys runs `add8_map.tcl` (`synth -flatten`, `abc -liberty`, `hierarchy -check`, `check -assert`, `stat -liberty`). The check fails on a missing or unreadable library, on a library without a buffer (before Yosys is called, naming the set's buffer), on any warning or error from Yosys or ABC except ABC's notes on a combinational network and on multi-output cells, and on a mapped netlist that holds a cell outside the library or an internal gate left unmapped. OpenSTA also reads each library that signoff does not read, the factor libraries and the validation's vector and factor libraries (`read_liberty.tcl`), and any warning fails. An aged library that leaves out cells of the fresh library is neither mapped nor timed; the check names the cells it lacks and fails unless the pending list covers their `@aged_` rows in `build/omitted.txt`.

The netlist mapped with the fresh library is then timed in OpenSTA (`add8_sta.tcl` and `add8.sdc`, 50 ps input transition and 5 fF on each output) on the fresh library and on the aged library of each level, and the worst path to `co` is reported. Each stage of that path is read again from the library's own `cell_rise` or `cell_fall` table by the project's bilinear interpolation, at the input slew and output load that OpenSTA reports, from the timing group whose `timing_sense` fits the stage's edges (the largest where several fit). The sum must agree with OpenSTA's arrival within 1 % on every timed library. `reports/mapping.md` gives the cells of each mapping, the `co` arrival and its loss against fresh at each level, and the summed path, and names the run that made it.

## Review

`doc/design_review.rst` holds one row for every finding of every review round, with its failing case, severity, fix or reason for none, and the test, run or pending row that covers it.
