# wearpath

wearpath characterises sky130_fd_sc_hd cells with ngspice, fresh and aged by bias temperature instability (BTI), and writes NLDM Liberty that OpenSTA and Yosys read. Later parts show how far OpenSTA path delays on aged logic can be trusted. Every number in a written model comes from the project's own ngspice runs on the kit's transistors.

## What is built now

You can build the fresh library of the shipped threshold flavour (hvt) at the corner tt_025C_1v80 for the eight cells below, and from a stress file and a lifetime the three aged libraries nbti, pbti and bti. They are all six design cells of the specification and the two support cells.

| cell | inputs | output | function in the kit | role |
|---|---|---|---|---|
| nor4_1 | A, B, C, D | Y | `(!A&!B&!C&!D)` | design cell |
| o2bb2ai_1 | A1_N, A2_N, B1, B2 | Y | `(!B1&!B2) \| (A1_N&A2_N)` | design cell |
| buf_8 | A | X | `(A)` | design cell |
| ebufn_2 | A, TE_B | Z, three-state while TE_B is high | `(A)` | design cell |
| mux2i_2 | A0, A1, S | Y | `(!A0&!S) \| (!A1&S)` | design cell |
| fa_1 | A, B, CIN | COUT | `(A&B) \| (A&CIN) \| (B&CIN)` | design cell |
| | | SUM | `(A&!B&!CIN) \| (!A&B&!CIN) \| (!A&!B&CIN) \| (A&B&CIN)` | |
| inv_1 | A | Y | `(!A)` | support cell |
| nand2_1 | A, B | Y | `(!A) \| (!B)` | support cell |

inv_1 and nand2_1 are support cells. ABC, which Yosys calls to map a design, stops on a library with no inverter and asserts in `&nf` on one with an inverter but no two-input gate, so the design cells need both. ABC also needs at least three cell classes, so you cannot map a design onto inv_1 and nand2_1 alone. Yosys's `abc` then stops with "Library with only 2 cell classes cannot be used".

Besides the libraries, the build runs the threshold-shift check for the two hvt devices, writes the alpha and beta sensitivity tables of every arc as CSV, and checks them against ngspice at points that no grid simulated. The document Method, listed at the end of this guide, describes how each is made.

| age | shifted devices | library |
|---|---|---|
| fresh | none | `build/lib/fresh/tt_025C_1v80/wearpath_hvt.lib` |
| nbti | every PMOS by the mean shift of its model | `build/lib/nbti/tt_025C_1v80/wearpath_hvt.lib` |
| pbti | every NMOS by the mean shift of its model | `build/lib/pbti/tt_025C_1v80/wearpath_hvt.lib` |
| bti | every device by the mean shift of its model | `build/lib/bti/tt_025C_1v80/wearpath_hvt.lib` |

The sensitivity check judges each aged library at the shifts that it carries. A cell with an arc that misses there is left out of that age's library whole and stands on the pending list with the arc's measured error. The check also judges alpha and beta at the shift pairs (50, 50), (10, 50) and (50, 10) mV, the specification's joint-shift acceptance. It judges the ages at three points on the grid's diagonal. It judges the 50 mV pairs at those and at three corners off it, two slow inputs a third and two thirds of the way into the last slew interval with a light load, and a fast input with a heavy load (Method, section Sensitivity check). An arc that misses there is left out of the sensitivity tables and stands on the pending list as `arc:sensitivity/CELLNAME/PIN-OUT` with its error. It is never counted as met.

The user guide's example, `make library STRESS=tests/cases/stress_test.toml LIFETIME=10y` on the eight cells, ran on commit 0e2b187. There 6 of the 23 hvt arcs that the libraries carry meet the joint-shift acceptance, nor4_1 A-Y and B-Y at 0.78 and 0.93 of the bound, and fa_1 A-COUT, B-COUT, A-SUM and B-SUM at 0.81, 0.99, 0.64 and 0.89. ebufn_2's disable arc is left out of every library and not judged. The table names the 17 that miss it, each with its worst comparison. Every worst miss lies at (50, 50) mV at a slow input and a light load, two thirds of the way into the last slew interval. There the output switches as the input crosses the gate's threshold, which the NMOS shift moves one way and the PMOS shift the other, so their effects do not add. On the diagonal, buf_8, o2bb2ai_1 A2_N-Y and ebufn_2's enable arc also miss, at 1.72, 1.05 and 1.20 of the bound, through an NMOS-PMOS interaction at heavy loads, and nand2_1 A-Y, at 1.43, through the bilinear interpolation of alpha over its last load interval (Method, section Sensitivity check). Every arc meets the check at the shifts of every age, so every cell stands in every aged library. The check judges the ages on the diagonal alone. In the CI run on commit fdcb1d5 (see Budget), the check of the CI sample's seven cells gave the same 15 misses with the same figures, and nor4_1 A-Y and B-Y met the acceptance at 0.78 and 0.93, so 2 of its 17 arcs meet it.

| arc | table and state | point | pair (mV) | error on the simulated change | share of the bound |
|---|---|---|---|---|---|
| nor4_1 C-Y | cell_rise, `!A&!B&!D` | 1.305 ns, 0.0005634 pF | (50, 50) | -6.680 ps on 52.310 ps | 2.55 |
| nor4_1 D-Y | cell_rise, `!A&!B&!C` | 1.399 ns, 0.0005634 pF | (50, 50) | -4.691 ps on 28.391 ps | 2.35 |
| o2bb2ai_1 A1_N-Y | cell_fall, `A2_N&B1&B2` | 1.305 ns, 0.0005749 pF | (50, 50) | -3.553 ps on 46.404 ps | 1.53 |
| o2bb2ai_1 A2_N-Y | cell_fall, `A1_N&B1&B2` | 1.305 ns, 0.0005749 pF | (50, 50) | -3.769 ps on 42.882 ps | 1.76 |
| o2bb2ai_1 B1-Y | cell_rise, `!A1_N&A2_N&!B2` | 1.399 ns, 0.0005749 pF | (50, 50) | -4.780 ps on 53.900 ps | 1.77 |
| o2bb2ai_1 B2-Y | cell_rise, `!A1_N&A2_N&!B1` | 1.399 ns, 0.0005749 pF | (50, 50) | -4.117 ps on 35.871 ps | 2.06 |
| buf_8 A-X | cell_fall | 4.789 ns, 0.0005682 pF | (50, 50) | -14.075 ps on 101.710 ps | 2.77 |
| inv_1 A-Y | cell_rise | 1.399 ns, 0.0005889 pF | (50, 50) | -3.943 ps on 22.331 ps | 1.97 |
| nand2_1 A-Y | cell_rise, `B` | 1.399 ns, 0.0005876 pF | (50, 50) | -3.635 ps on 27.091 ps | 1.82 |
| nand2_1 B-Y | cell_rise, `A` | 1.399 ns, 0.0005876 pF | (50, 50) | -3.855 ps on 35.646 ps | 1.93 |
| ebufn_2 A-Z | cell_fall, `!TE_B` | 1.305 ns, 0.004056 pF | (50, 50) | -3.206 ps on 52.695 ps | 1.22 |
| ebufn_2 TE_B-Z-enable | cell_fall | 1.399 ns, 0.004056 pF | (50, 50) | -4.293 ps on 43.289 ps | 1.98 |
| mux2i_2 A0-Y | cell_rise, `!A1&!S` | 1.305 ns, 0.0005805 pF | (50, 50) | -4.013 ps on 22.849 ps | 2.01 |
| mux2i_2 A1-Y | cell_rise, `!A0&S` | 1.305 ns, 0.0005805 pF | (50, 50) | -4.009 ps on 22.851 ps | 2.00 |
| mux2i_2 S-Y | cell_rise, `!A0&A1` | 1.399 ns, 0.0005805 pF | (50, 50) | -4.985 ps on 52.875 ps | 1.89 |
| fa_1 CIN-COUT | cell_fall, `A&!B` | 1.305 ns, 0.0005866 pF | (50, 50) | -3.169 ps on 59.036 ps | 1.07 |
| fa_1 CIN-SUM | cell_fall, `!A&!B` | 1.305 ns, 0.0005865 pF | (50, 50) | -3.559 ps on 62.266 ps | 1.14 |

fa_1 stands outside the CI sample (see Budget), and the run above holds it. Of its 6 arcs, 4 meet the joint-shift acceptance, and CIN-COUT and CIN-SUM miss it, as the table gives. Every fa_1 arc meets the check at the shifts of every age, at 0.37 of the bound or less, so fa_1 stands in all four libraries. In `signoff` runs on the build of the CI run on commit c8d9108, which still held fa_1, all 195 of fa_1's fresh items and all 585 of its aged items passed, and the kit median of the eight cells was 16.362 %. Method, sections Non-unate arcs and Cost of mux2i_2 and fa_1, gives the details.

ebufn_2 carries two groups on Z in every library: A to Z with `when : "!TE_B"` and the TE_B to Z enable arc. Its Z tables index the whole net, as the kit's do, so each point simulates an external load of the index less Z's own capacitance of 3.1751 fF, and each aged library moves the index by the change of Z's capacitance at its age. The disable delay is timed at a Z held 20 % of the swing from its driven level, to the current into Z falling for good to 5 % of its value before the edge. Each disable table must lie within the specification's plain 25 % of the kit's in median, and a second simulation must agree at one point. ebufn_2's disable arc meets the second simulation but lies 27.5 % from the kit on `cell_rise`, the best of the nine candidate conventions, so it is left out of every library and stands on the pending list with its medians. Its delay also jumps between neighbouring fast slews, so its tables miss the bound between points even at 24 slews (Method, section Grid). `signoff` loads each Z table at its index as the external load, so its ebufn_2 items miss and stand under `tool:` rows. `make index-load` then holds each of those items to the project's own direct run at the index less that age's Z capacitance. Method, sections Three-state outputs, Disable delay and Signoff's load of Z tables, gives the details.

mux2i_2's select S reaches Y rising or falling as A0 and A1 stand, and each input of fa_1 reaches SUM in both senses, so these arcs are non-unate. Each side state gets a group of its own with its own `when`, `sdf_cond` and `timing_sense`, and the group without `when` is `non_unate` and holds, table by table, the slowest state of either sense. fa_1 has two outputs, COUT and SUM. Each output has its own arcs and the load range of its own tables in the kit, and each input takes the largest capacitance over the arcs of both outputs. Method, section Arcs and side states, says how these groups relate to the kit's.

Every library written, fresh and aged, then goes through the mapping check. OpenSTA must find a rising and a falling path from every input pin of every cell to its output (for ebufn_2, A to Z with TE_B held low, the enable edge from TE_B, and the disable edge where the library writes one), and Yosys must map the 4-bit adder `paths/adder4.v` onto the library with ABC, which OpenSTA then times. For fa_1, which has two outputs, every input is asked for a path to each. In the CI run on commit 6168c6e all four libraries passed with all seven cells of the sample, and in the run on commit c8d9108 the four libraries with fa_1 passed too. In both runs ABC mapped the adder onto 20 inv_1 and 28 nand2_1 alone, so the adder does not time the new cells, and the pin path check does. The results pages under `doc/results/` give the derates and the sensitivity check of a named run.

The path P2 (nand2_1, inv_1, then ebufn_2's enable arc onto a net that a second ebufn_2 shares while held off) is timed in OpenSTA on the fresh, nbti, pbti and bti libraries and replayed in ngspice from the kit's transistors at the same shifts. OpenSTA must lie within 10 % of the replay and its change from fresh within a third of the replay's change or 2 ps. OpenSTA reads the project's Verilog, SPEF, SDC and SDF of P2 with no warning, and the SDF round trip gives the same arrival within 0.1 ps. In the CI run on commit 6168c6e, OpenSTA lay within 0.24 % of the replay at every age for max and min, its changes from fresh within 0.75 ps of the replay's, and the SDF round trip within 0.001 ps. The results page `doc/results/paths_tt_025C_1v80_hvt.rst` gives each arrival and change, and Method, section Paths, gives the details. P1 waits for fa_1 in the CI sample.

Everything else stands on `signoff/pending`, which is the one list of open items. It holds fa_1, which the CI sample leaves out, the svt and lvt flavours, ebufn_2's disable arc, signoff's ebufn_2 items, the arcs that miss the joint-shift acceptance, the early and late ages, the paths P1, P3 and P4, the local spread, the planted faults not built yet, the Dask scheduler and release 2. CI prints the list and fails when a row names an accuracy check or when a rejected or left-out arc has no row.

## Requirements

You need a machine of the `chip` kind, which carries these tools.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the Liberty, in the tests and in sign-off |
| Yosys | reading the Liberty, in the tests and in sign-off |
| `signoff` | judging the library |
| sky130A under `$PDK_ROOT` | cell netlists, cell functions, the library header and the transistor models |

You also need Python 3.11 and make.

Set `PDK_ROOT` to the folder that holds `sky130A`, not to `sky130A` itself. On a chip machine that folder is `/opt/pdk`, and `.ci/run` takes `/opt/pdk` when `PDK_ROOT` is unset. `make` and `wearpath` take no default, so set it before you call them.

```sh
export PDK_ROOT=/opt/pdk
```

`make setup` makes the virtual environment `.venv` with Python 3.11 and installs the project with the Python packages that `pyproject.toml` lists (numpy, scipy, pandas, matplotlib, liberty-parser, jinja2, pytest and pytest-xdist). pip fetches them from the Python package registry (PyPI), or from the index that your pip configuration names, so the first setup needs access to it. Both commands below run `make setup` first. `.ci/run` also installs the Debian packages it needs when they are missing (make, coreutils for `stdbuf`, and time).

## The two commands

| command | what it does |
|---|---|
| `make library` | The main job. It characterises the cells in `CELLS` at every flavour in `FLAVOURS` and writes the library, the one-cell samples, the sensitivity CSVs, the grid summary and the rejected-arc list (see Outputs). When you name a stress file in `STRESS`, it also runs the sensitivity check and writes the aged libraries at `LIFETIME`. |
| `make test` | Builds the CI sample (the cells in `SAMPLE` at hvt, every cell but fa_1), runs the threshold-shift check, the sensitivity check and the age stage with the test input `tests/cases/stress_test.toml` at 10 years, the disable check, the mapping check on the four libraries, the path check, pytest with one worker per core in `JOBS`, `signoff run signoff/fresh.toml`, `signoff run signoff/aged.toml`, the index load check and the pending-list check, and fails when any of them fails. |

`make library` on the five cells at hvt, with no stress file, took 8.6 minutes on two cores, with a peak of 181 MiB in its largest process. That was `taskset -c 2,3 make library` on a clean clone of commit 5929c65 with an empty build folder and an empty HOME, on 2026-12-20, on a machine that ran about three times slower that day than for the previous figure of 2.5 minutes. Each further flavour in `FLAVOURS` adds a run of its own.

For CI, run `bash .ci/run`. It checks that the tools and the kit are present, runs `make setup` and then `make test` with one worker per core.

You can set these variables on the make command line.

| variable | default | meaning |
|---|---|---|
| `JOBS` | the cores that make may use (`nproc`, which follows `taskset`) | ngspice workers |
| `CELLS` | `nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 ebufn_2 mux2i_2 fa_1` | cells to characterise, each named once |
| `SAMPLE` | `nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 ebufn_2 mux2i_2` | cells that `make test` characterises, each named once |
| `FLAVOURS` | `hvt` | flavours that `make library` builds |
| `CORNER` | `tt_025C_1v80` | kit corner |
| `STRESS` | none | stress file for `make library`, which then ages every flavour it builds |
| `LIFETIME` | `10y` | lifetime of the aged libraries, with its unit |

You can narrow a run, as in `make library CELLS=buf_8`. The cache stays across runs, so a narrowed run after a wider one reruns nothing that is cached. The section Outputs says what a narrowed run leaves in the build folder.

## The command line

`make` calls the `wearpath` command in `.venv/bin`. You can call it yourself.

```sh
wearpath characterize --cells nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 ebufn_2 mux2i_2 fa_1 --flavour hvt --corner tt_025C_1v80 --jobs 2
wearpath vth --flavour hvt --corner tt_025C_1v80 --jobs 2
wearpath sensitivity --stress STRESS.toml --lifetime 10y --pending signoff/pending --jobs 2
wearpath age --stress STRESS.toml --lifetime 10y
```

`sensitivity` and `age` read the tables that `characterize` wrote for the same `--flavour` and `--corner`, and both need `--stress` and `--lifetime`. Run `sensitivity` first. It simulates its check points and writes the sensitivity tables of the arcs that meet the joint-shift acceptance. With `--pending FILE` it fails when a miss has no row of exactly its key in that list, `arc:sensitivity/CELLNAME/PIN-OUT` for a miss at a 50 mV pair and `arc:AGE/CELLNAME/PIN-OUT` for a miss at an age's shifts. A second `sensitivity` into the same build folder prints that it waits for the first and starts when the first has written its result. `age` then writes the libraries, the derates and the aged netlists without any simulation, all ages as one set. It refuses to run on a check made with another stress file or lifetime, or one that read other tables than those in the build.

`python -m wearpath.disable --pending signoff/pending` is the disable check (`make disable`). It reads the tables of `--flavour` and `--corner` in `--build`, takes each disable table's median error against the kit's, runs each disable arc's second simulation and writes `disable/CORNER/FLAVOUR/result.json`. An arc that misses either must be left out of the tables' libraries and stand on the pending list as `arc:CELLNAME/TE_B-Z-disable`, and an arc that meets both must stand in them.

`python -m wearpath.index_load REPORT ... --pending signoff/pending` is the index load check (`make index-load`). It reads both of signoff's reports after `make signoff`, simulates each failed item of a three-state cell at its index less the output's own capacitance and writes `index_load/CORNER/FLAVOUR/result.json`. Each missed item must stand in that run and under a `tool:` row of the pending list. A load at or below the output's own capacitance leaves no external load to simulate, so the check refuses it.

`python -m wearpath.path_check --pending signoff/pending` is the path check (`make paths`). It times each path of `wearpath/paths.py` in OpenSTA on the fresh and aged libraries of `--flavour` and `--corner` in `--build`, replays it in ngspice at every age in one deck, and writes `paths/CORNER/FLAVOUR/result.json`. It fails when a path misses, and when the pending list still holds the row of a path or of the SDF round trip that passes.

You can time your own netlist against an aged library as the path check does. Read the library of the age, `build/lib/AGE/tt_025C_1v80/wearpath_hvt.lib`, with `read_liberty`, then `read_verilog`, `link_design`, `read_spef` and `read_sdc`, and report with `report_checks` at `-digits 6`. Name the edges of the path with `-rise_from` or `-fall_from`, `-rise_through` or `-fall_through` and `-rise_to` or `-fall_to`, since OpenSTA otherwise may take another edge, and hold side inputs with `set_case_analysis`. An ebufn_2 enable arc in an SDF from `write_sdf` comes back unannotated unless you move its two values to the six-value form, as Method, section Paths, says.

`python -m wearpath.mapping LIB ... --output DIR` is the mapping check. `make mapping` runs it on the fresh and the three aged libraries and writes its report to `build/mapping/report.txt`.

The stress file is TOML, with one table per device model that the flavour uses. Method, section Stress file, lists its keys. wearpath ships no stress values, and `tests/cases/stress_test.toml` is a test input, not sky130 data. You give the lifetime with a unit of `s`, `h`, `d` or `y`, as in `10y`, `1000h` or `3600s`.

Each stage prints its progress as it runs, and `wearpath STAGE --help` says what the stage and each of its options do. These options apply to every stage.

| option | default | meaning |
|---|---|---|
| `--kit NAME` | `sky130A` | kit folder under `$PDK_ROOT` |
| `--build DIR` | `build` | build folder |
| `--jobs N` | the cores that the process may use | ngspice workers, a whole number of at least 1 |

You can give each of them before or after the stage name, so `wearpath --jobs 2 characterize ...` and `wearpath characterize --jobs 2 ...` do the same. When you give one in both places with different values, the command refuses. The default of `--jobs` follows `taskset` and other pinning of the process, so `taskset -c 0,1 wearpath ...` starts two workers on a machine of any size.

`characterize` measures each three-state output's own capacitance first, in a deck of its own, since the output's load index starts from it.

Each command exits with these codes.

| command | 0 | 1 | 2 |
|---|---|---|---|
| `wearpath` | The stage succeeded. | A simulation or check failed. | The command refused its input. |
| `python -m wearpath.disable` | Every disable arc meets both gates and stands in the library, or misses and is left out under its row. | An arc misses but stands in the library, meets both but is left out, or is left out with no row, or a deck failed. | The check refused an option, the tables or the pending list. |
| `python -m wearpath.index_load` | Every missed item stands. | An item misses in the project's own run or has no `tool:` row, a `tool:` row names a cell with no three-state output, the reports hold no missed item of a three-state cell, or a deck failed. | The check refused an option, a report, an item in it, the tables or the sensitivity check's result. |
| `python -m wearpath.path_check` | Every path meets its checks at every age, and no row stands for one that passes. | A path or its SDF round trip misses, a row stands for one that passes, or a tool run failed. | The check refused an option, the tables, the sensitivity check's result, a library or the pending list. |
| `python -m wearpath.mapping` | Every library passed. | A library failed, or a project file is missing. | The check refused an option, a library file or output folder that it cannot use, or a tool missing from PATH. |
| `python -m wearpath.pending` | Every row may stand, and every rejected arc has one. | A row may not stand, a rejected arc has no row, or a list cannot be read. | An argument was wrong. |

Every command but `wearpath.pending` exits with 130 after SIGINT and 143 after SIGTERM. `wearpath.pending` starts no tool and keeps Python's own handling of signals.

For `wearpath`, an arc rejected on its own, by a failed measurement or an unsettled point, is left out of the library and listed, and the stage still ends with 0. Exit 1 covers a deck rejected for any other reason, ngspice missing from PATH, a run in which no cell could be modelled, a shift that missed its step in `wearpath vth`, an arc that misses the sensitivity check with no row in the pending list, and an age from which every cell is left out.

A refused input is always one line that starts with `wearpath: `, never a traceback. The command refuses an unknown kit, cell, corner or flavour, a stress file or lifetime that Method, section Stress file, rejects (a mean shift at or above the supply among them), missing or garbled tables, a flavour with no tables in the build (the message names the command that makes them), a pending list that cannot be read, a check result that is missing, garbled, of the wrong shape or made for other inputs, an unset `PDK_ROOT`, a `--jobs` that is zero, negative or not a whole number, an option given twice with different values, a cell named twice in `--cells`, a build folder or cache folder that cannot be written, and any other argument error. The disable, index load, path and mapping checks also refuse in one line, which names the file, item or option, before any tool runs. The disable and index load checks refuse an unknown kit, corner or flavour and an unset `PDK_ROOT` as `wearpath` does.

On SIGINT or SIGTERM each of these commands kills the ngspice, `sta` or `yosys` runs that it started at once, with any process that they started, and leaves the queued decks unstarted. It caches nothing from the interrupted decks and removes its run folder. It then prints one line and exits with 130 or 143.

```
wearpath: interrupted by SIGTERM; ended 2 ngspice runs and cached none of them
mapping: interrupted by SIGINT; ended 1 yosys run and wrote no report
```

Each tool runs in its own session, so Ctrl-C in a terminal reaches only the command, which then ends its children itself. SIGKILL cannot be caught, so after it you end the tool runs yourself and remove the run folder.

## Outputs

All paths are under the build folder. The table shows them at tt_025C_1v80 and hvt. CELLNAME is the full cell name, such as `sky130_fd_sc_hd__inv_1`.

| path | written by | holds |
|---|---|---|
| `lib/fresh/tt_025C_1v80/wearpath_hvt.lib` | `characterize` | the library of every characterised cell |
| `lib/fresh/tt_025C_1v80/cells/CELLNAME.lib` | `characterize` | one library per cell, as a sample |
| `lib/fresh/tt_025C_1v80/grids_hvt.txt` | `characterize` | each arc's final grid, its refinement rounds, its worst cell centre against the specification's bound and any miss of the allowance left where an axis reached 12 points |
| `lib/fresh/tt_025C_1v80/rejected_hvt.txt` | `characterize` | each rejected arc with its reason, one row each in the pending list's form |
| `sensitivity/tt_025C_1v80/hvt/CELLNAME.csv` | `sensitivity` | fresh value, alpha and beta in ps per mV at every grid point of every arc, state and table, for the arcs that meet the joint-shift acceptance |
| `tables/tt_025C_1v80/hvt.json` | `characterize` | every modelled arc's tables and capacitances in the three conditions, which `sensitivity` and `age` read |
| `sensitivity/tt_025C_1v80/hvt/check/comparisons.csv` | `sensitivity` | every comparison of the check, with the simulated and modelled change, the error, the bound and `pass` or `miss` |
| `sensitivity/tt_025C_1v80/hvt/check/result.json` | `sensitivity` | each arc's worst comparison at the 50 mV pairs and at each age, the misses, the stress file, the lifetime and the SHA-256 of the tables that the check read |
| `sensitivity/tt_025C_1v80/hvt/check/left_out.txt` | `sensitivity` | each miss in the pending list's form |
| `sensitivity/tt_025C_1v80/hvt/check/.check.lock` | `sensitivity` | the lock that a second check into the same folder waits on |
| `lib/AGE/tt_025C_1v80/wearpath_hvt.lib` | `age` | the aged library of AGE, which is nbti, pbti or bti |
| `lib/AGE/tt_025C_1v80/derates_hvt.csv` | `age` | every table point of every group of that age, with its fresh and aged value and the change in ps and in % |
| `aged/tt_025C_1v80_AGE/CELLNAME.sp` | `age` | each cell's netlist with its gate sources at the shifts of AGE, which `signoff` simulates |
| `.outputs.lock` | `characterize`, `sensitivity`, `age` | the lock under which each stage writes its outputs as one set |
| `.staging-SUFFIX/` | `characterize`, `sensitivity`, `age` | a stage's outputs while they are written, before they are renamed into place together |
| `paths/tt_025C_1v80/hvt/result.json` | the path check | each path's OpenSTA and replay arrival and change at every age, max and min, the arrivals after the SDF round trip, the replay's stage delays and slews, and the SHA-256 of the tables |
| `paths/tt_025C_1v80/hvt/AGE/` | the path check | each age's OpenSTA scripts, logs and SDF |
| `mapping/report.txt` | the mapping check | each library's cells, pins checked, mapped cells and worst arrival of the adder, with its tool logs in a folder per library |
| `disable/tt_025C_1v80/hvt/result.json` | the disable check | each disable arc's medians against the kit, its point, both edges' stored and second-simulation delays, whether the library holds it and the SHA-256 of the tables it read |
| `index_load/tt_025C_1v80/hvt/result.json` | the index load check | each missed signoff item of a three-state cell with the table's value, the direct run and the error |
| `vth/tt_025C_1v80/hvt.csv` | `vth` | the threshold of each device at each shift and its error from the step |
| `cache/` | both | parsed rows of every clean deck, by deck hash |
| `run/PID-SUFFIX/workerN/` | both | the deck that each worker is running and ngspice's output, while the command runs |
| `rejected/LABEL-HASH/` | both | `deck.sp` and `deck.out` of each deck that ngspice did not run cleanly |
| `signoff/fresh/report.json` | `signoff` | the verdict and every item that `signoff` judged of the fresh library |
| `signoff/aged/report.json` | `signoff` | the same for the aged libraries |

`characterize` writes the library, the samples, the tables, `grids_hvt.txt` and `rejected_hvt.txt` under the lock and renames them into place together, so they always come from one run. It removes the samples of its own flavour that it did not write, and the sensitivity CSVs and check results of its flavour, which belong to the tables that it replaces. After `make library CELLS=buf_8` that follows the eight cells, you therefore find a library, samples and tables of buf_8 alone. Samples of other flavours stay. `sensitivity` and `age` write their outputs the same way, and SIGINT or SIGTERM waits until the renames end, so an interrupted run leaves the previous set or the new one whole.

Each run of a stage gets its own run folder, named after its process id with a random suffix, and one `workerN/` folder in it per worker. The command removes its run folder when it ends, also after SIGINT or SIGTERM. Two runs into one build folder never share a deck file.

A deck that ngspice did not run cleanly is rejected. That covers an error line, a wrong row count, a measured input slew off its request, a failed measurement and a non-zero exit. Its deck and output are copied to `rejected/LABEL-HASH/`, where LABEL is the deck's label with every character other than a letter, digit, `.`, `-` or `_` turned into `_`, and HASH is the first 12 hex digits of its cache key. The message of the rejection names that folder, and nothing of a rejected deck is cached. When ngspice ends by a signal or with a non-zero exit code, the message says so before any row is judged, as in "ngspice ended by signal SIGKILL" or "ngspice ended with exit code 1, after: " followed by the first error line.

### Reading the grid summary

Each line of `grids_hvt.txt` gives an arc, its final grid of slews by loads, its refinement rounds and its worst cell centre against the specification's bound, as in the line below. A rejected arc shows `rejected` in place of its grid and its centre.

```
inv_1 A-Y: 13x16 after 3 rounds; the worst centre, at S ns and L pF, lies at N of the bound of 5 % or 2 ps in WHERE
```

Each refinement round simulates the centre of every grid cell and compares it with the bilinear value of the four corners. N is the worst miss of the final grid's centres as a share of 5 % of the simulated value or 2 ps, whichever is larger, over every side state, both delays and both transitions. It covers every value that a library with shifts up to 50 mV writes, so WHERE names the table and one of four values, as in `the fresh cell_fall`, `the pmos50 cell_fall` or `the joint cell_fall`. The joint value is the fresh value plus both changes. Refinement splits every interval whose centre lies above 0.75 of the bound, so N stays at or below 0.75 unless the arc is left out (Method, section Grid).

Where refinement by its own finer allowance stopped with a miss left, the line goes on in this form.

```
refinement by the allowance of 2 % or 0.8 ps stopped at 12 points per axis: slew S misses N times its allowance in WHERE; load L misses N times its allowance in WHERE
```

The allowance is 2 % of the simulated value or 0.8 ps, whichever is larger. Each entry names an axis and the midpoint of one of its intervals, S in ns and L in pF. N is the worst miss, in allowances, of the centres on that interval, in the fresh values and in their changes in each shifted condition. WHERE names the table and condition of that miss, as in `the fresh cell_fall` or `the pmos50 change of rise_transition`. That axis already had 12 points, or reached 12 in the same round, so the interval was not split for the allowance. Only misses above 1 are listed (1.00 is a rounded value just above 1), so each entry is a miss of the allowance left in the table. The same text stands in a comment above the cell in the library and in its sample.

## Measuring the cost of a cell

`tools/deck_cost.py` characterises one cell as `wearpath characterize` does, in a new build folder with no cache, and prints where the ngspice time goes. Run it from the project's root with the virtual environment's Python.

```sh
.venv/bin/python tools/deck_cost.py --cell nor4_1 --jobs 2
```

It takes `--flavour`, `--corner`, `--jobs` and `--build` as the stages do, and refuses a build folder that holds a cache, since a cached deck shows no CPU. For each refinement round and in total it prints these columns.

| column | meaning |
|---|---|
| decks | decks that ngspice ran |
| rows | rows that they printed |
| CPU s | user and system seconds of those ngspice runs |
| loading s | decks times the median CPU of three runs that only load the models |
| transients s | the CPU that is left |
| mean points, most points | time points of a row, both edges' last tries together |
| retried rows | rows whose slower edge took more than one try |

Compare two versions of the method by running the script on each, back to back on one machine, since timings on a shared machine drift from run to run. The time points do not drift, so they compare across machines.

## Telling model error from step noise

`tools/converged_point.py` simulates one check point of an arc, and the four grid nodes around it, at a step of a two-thousandth of the output transition. It compares the change that converged alpha and beta give with the simulated change at every pair and age, and it prints how far the stored alpha and beta lie from the converged ones. A miss that stays with converged alpha and beta comes from the model, and one that goes away comes from the step. Method, section Sensitivity check, gives its figures for the two arcs that miss.

```sh
.venv/bin/python tools/converged_point.py --cell buf_8 --arc A-X --point 2 --stress tests/cases/stress_test.toml --lifetime 10y --jobs 2
```

`tools/step_noise.py` simulates the four grid nodes around each of the three points where step noise once showed, at several step divisors and truncation factors. It prints the worst distance of their 50 mV changes from a run at a two-thousandth of the output transition, as a share of 1 % of the change or 0.25 ps, at ngspice's straight-line crossings and at the cubic ones that the characteriser reads. Method, section Crossings, gives its table. You can pass other runs as `--variants DIVISOR:TRUNCATION,...`.

```sh
.venv/bin/python tools/step_noise.py --jobs 2
```

## Sign-off

The project needs the `signoff` tool, which the chip machine carries. The project never edits, wraps or copies its checks. `make test` runs it twice, as `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml`. It judges each library as read by OpenSTA and Yosys, its function, its delay and slew on and off the grid against fresh ngspice runs, its capacitance and, for the fresh library, its median against the kit's tables.

The last line that `signoff` prints is the verdict.

| verdict | meaning |
|---|---|
| `SIGNOFF PASS` | Every check passed. Only this verdict is signed off. |
| `SIGNOFF OPEN` | Every failure stands on `signoff/pending`. |
| `SIGNOFF FAIL` | Something failed that the pending list does not hold. |

Both configurations list all 24 cells of the design (eight cells at hvt, svt and lvt), so every cell not built yet shows as missing and stands on the pending list. `signoff` does not simulate disable arcs, which the disable check judges, and loads each ebufn_2 table at its index as the external load, though the index holds Z's own capacitance. Its ebufn_2 items therefore stand under the `tool:` rows `fresh:arcs:sky130_fd_sc_hd__ebufn_2/*` and `aged:arcs:sky130_fd_sc_hd__ebufn_2/*`, and the index load check holds each of them to the project's own direct run. Both include the locked `signoff/wearpath.limits.toml`, which is copied unchanged from the project's locked files and holds the accuracy limits. Never edit the limits file.

| configuration | corners | netlists that `signoff` simulates |
|---|---|---|
| `signoff/fresh.toml` | `tt_025C_1v80` with the fresh library | the kit's cells |
| `signoff/aged.toml` | `tt_025C_1v80_nbti`, `tt_025C_1v80_pbti` and `tt_025C_1v80_bti`, each with its aged library | the aged netlists under `build/aged/` |

The aged corners carry shifted thresholds, so each sets `unlike_kit` with its reason and is not compared with the kit's tables. `signoff/aged.toml` also plants the fault `alpha_beta_swapped`. Its patch `tests/faults/alpha_beta_swapped.patch` swaps alpha and beta on one o2bb2ai_1 arc and state in a copy of the project, and its command `make aged` must then fail with the sensitivity check's line for the nbti shifts, on the cached build, with no deck of the characterise stage run again. B2-Y misses the joint-shift acceptance on its own and stands on the pending list for it, so the swap is caught at the ages' shifts.

The committed samples `lib/samples/sky130_fd_sc_hd__inv_1.lib` and `lib/samples/sky130_fd_sc_hd__nand2_1.lib` are held to the build by the `[[rebuilt]]` entries of `signoff/fresh.toml`. Sign-off compares them with the samples under `lib/fresh/tt_025C_1v80/cells/`, so run it on a build that includes inv_1 and nand2_1.

## Budget

CI must end within 45 minutes on two cores. The table gives each stage of `make test` with its minutes and peak memory. The figures come from `taskset -c 0,1 bash .ci/run` with `CI=true` on a clean clone of commit fdcb1d5 with an empty HOME, on 2026-12-21, while other runs of the project used only the machine's other cores. Each make stage prints its own line that starts with `budget:`, which gives its seconds and the peak memory of its largest process. The total is the time that `.ci/run` printed, from its start to its end. pytest also lists its 15 slowest tests.

| stage | minutes | peak memory of its largest process |
|---|---|---|
| setup | 0.5 | 148 MiB |
| characterize | 10.7 | 312 MiB |
| vth | 0.1 | 105 MiB |
| sensitivity | 1.7 | 113 MiB |
| age | 0.0 | 115 MiB |
| disable | 0.0 | 101 MiB |
| mapping | 0.0 | 71 MiB |
| paths | 0.3 | 104 MiB |
| pytest | 8.5 | 208 MiB |
| signoff-fresh | 0.2 | 359 MiB |
| signoff-aged | 0.6 | 122 MiB |
| index-load | 0.4 | 110 MiB |
| pending | 0.0 | 11 MiB |
| total | 23.0 | 359 MiB |

The sensitivity check's corners (Method, section Sensitivity check) took its comparisons from 2016 to 2688 and its stage from 82.5 s in the CI run on commit 05a9970 to 121.9 s in the CI run on commit 591b5a8, a ratio of 1.48, on the same machine one after the other. The second slow point took the comparisons from 2688 to 3024. On the eight cells of `make library`, with six cores and the same tables, the stage took 73 s before it and 103 s with it, a ratio of 1.41, in two runs one after the other. The grid's splits for the specification's bound (Method, section Grid) took the characterise stage from 22999 rows to 25540, a ratio of 1.11, in runs of the same sample on one machine. The characterise stage ran the same decks in 10.7 minutes here and 15.5 in the run on commit 591b5a8, so the machine, not the project, made most of the difference between their totals of 23.0 and 31.7 minutes. The machine ran the CI run on commit 591b5a8 faster than the run on commit 2e458a8, which took 47.2 minutes in all and 22.0 for characterize with the earlier grids. The run on commit 4c7e774, with the earlier grids, took 33.2 minutes. Timings on this machine drift from run to run, so compare budget figures only between runs made back to back on one machine. The step test's set-up is the largest part of pytest, so its reference runs are the next cut if the total nears 45 minutes again.

The CI sample leaves fa_1 out. With it, the same command on a clean clone of commit c8d9108 took 43.0 minutes to characterise the eight cells, 4.5 for the sensitivity check and 13.0 for pytest, and its stage lines add up to 62.3 minutes by the end of pytest, where a test failed that commit 4edcd66 mends. CI would then have passed the 60-minute limit as well as this budget. fa_1's 18 arc states on 28 transistors cost five times the CPU of mux2i_2 (Method, section Cost of mux2i_2 and fa_1). The method was made cheaper first. Each edge's window now ends five transitions after its guessed output crossing, which took fa_1's retries from 3317 rows to 104. The step is a tenth of the output transition instead of a fourteenth, which ran fa_1's first-round deck at 0.76 of the CPU. The step test takes its first guesses from the build's tables, where its first pass at the rule had taken 274 s for buf_8 alone in a pytest run on commit 73d37fa, and pytest runs one worker per core. fa_1 was left out of the sample only after these. `make library` builds it with the other seven cells, the step test and `tests/test_full_adder.py` still run fa_1's decks in CI, and the run on commit c8d9108 gives its accuracy (section What is built now). Its rows in `signoff/pending` stand until the CI sample holds it again.

The budget before the path check, from the same command on a clean clone of commit b6b5cca, gave 17.1 minutes for characterize, 1.8 for sensitivity, 12.7 for pytest and 34.5 in all.

When a stage grows past its line, the sample narrows before any bound or grid is eased.

## Where to read more

| document | where | what it gives you |
|---|---|---|
| Method | `doc/method.rst` | the method as built, and the rules that later parts must follow |
| Design review | `doc/design_review.rst` | the findings of the design review and the cases of the second review of the plan, with the fix of each and the test or pending row that stands for it |
| results pages | `doc/results/` | the fresh and aged accuracy against ngspice from the reports of both `signoff` runs, the derates of each age, alpha, beta and the sensitivity check's worst error per arc, and each timed path against its replay. `make report RUN="..."` writes all five from the last build, and each page names its run. |
