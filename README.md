# wearpath

wearpath characterises sky130_fd_sc_hd cells with ngspice, fresh and aged by bias temperature instability (BTI), and writes NLDM Liberty that OpenSTA and Yosys read. Later parts show how far OpenSTA path delays on aged logic can be trusted. Every number in a written model comes from the project's own ngspice runs on the kit's transistors.

## What is built now

You can build the fresh library of the shipped threshold flavour (hvt) at the corner tt_025C_1v80 for the five cells below. inv_1 and nand2_1 are support cells, which ABC needs to map a design onto the others.

| cell | inputs | output | function in the kit | role |
|---|---|---|---|---|
| nor4_1 | A, B, C, D | Y | `(!A&!B&!C&!D)` | design cell |
| o2bb2ai_1 | A1_N, A2_N, B1, B2 | Y | `(!B1&!B2) \| (A1_N&A2_N)` | design cell |
| buf_8 | A | X | `(A)` | design cell |
| inv_1 | A | Y | `(!A)` | support cell |
| nand2_1 | A, B | Y | `(!A) \| (!B)` | support cell |

Besides the library, the build runs the threshold-shift check for the two hvt devices and writes the alpha and beta sensitivity tables of every arc as CSV. The method, listed at the end of this guide, describes how all three are made.

Everything else stands on `signoff/pending`, which is the one list of open items. It holds mux2i_2, fa_1 and ebufn_2, the svt and lvt flavours, the aged libraries, the paths, the local spread, the planted faults and release 2. CI prints the list and fails when a row names an accuracy check or when a rejected arc has no row.

## Requirements

You need a machine of the `chip` kind, which carries these tools.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the Liberty, in the tests and in sign-off |
| Yosys | reading the Liberty, in the tests and in sign-off |
| `signoff` | judging the library |
| sky130A under `$PDK_ROOT` | cell netlists, cell functions, the library header and the transistor models |

You also need Python 3.11 and make. `PDK_ROOT` defaults to `/opt/pdk` in CI. `.ci/run` installs the Debian packages it needs when they are missing (make, and coreutils for `stdbuf`). `make setup` installs the Python packages of `pyproject.toml` into `.venv`, and both commands below run it first.

## The two commands

| command | what it does |
|---|---|
| `make library` | The main job. It characterises the built cells at every flavour in `FLAVOURS` and writes the library, the one-cell samples, the sensitivity CSVs, the grid summary and the rejected-arc list (see Outputs). |
| `make test` | Builds the CI sample (the cells in `CELLS` at hvt), runs the threshold-shift check, pytest, `signoff run signoff/fresh.toml` and the pending-list check, and fails when any of them fails. |

For CI, run `bash .ci/run`. It checks that the tools and the kit are present, runs `make setup` and then `make test` with one worker per core.

You can set these variables on the make command line.

| variable | default | meaning |
|---|---|---|
| `JOBS` | the number of cores | ngspice workers |
| `CELLS` | `nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1` | cells to characterise |
| `FLAVOURS` | `hvt` | flavours that `make library` builds |
| `CORNER` | `tt_025C_1v80` | kit corner |

## The command line

`make` calls the `wearpath` command in `.venv/bin`. You can call it yourself.

```sh
wearpath characterize --cells nor4_1 o2bb2ai_1 buf_8 inv_1 nand2_1 --flavour hvt --corner tt_025C_1v80 --jobs 2
wearpath vth --flavour hvt --corner tt_025C_1v80 --jobs 2
```

Give `--build DIR` (default `build`) and `--kit NAME` (default `sky130A`) before the stage name, as in `wearpath --build /tmp/wp characterize ...`. Each stage prints its progress as it runs. A kit problem, such as an unset `PDK_ROOT` or an unknown cell or corner, stops the command with exit code 2, and a failed simulation stops it with exit code 1. `wearpath vth` exits with 1 when any shift misses its step.

## Outputs

All paths are under the build folder. The table shows them at tt_025C_1v80 and hvt.

| path | written by | holds |
|---|---|---|
| `lib/fresh/tt_025C_1v80/wearpath_hvt.lib` | `characterize` | the library of every characterised cell |
| `lib/fresh/tt_025C_1v80/cells/CELL.lib` | `characterize` | one library per cell, as a sample |
| `lib/fresh/tt_025C_1v80/grids_hvt.txt` | `characterize` | each arc's final grid, its refinement rounds and any miss left where an axis reached its limit |
| `lib/fresh/tt_025C_1v80/rejected_hvt.txt` | `characterize` | each rejected arc with its reason, one row each in the pending list's form |
| `sensitivity/tt_025C_1v80/hvt/CELL.csv` | `characterize` | fresh value, alpha and beta in ps per mV at every grid point of every arc, state and table |
| `vth/tt_025C_1v80/hvt.csv` | `vth` | the threshold of each device at each shift and its error from the step |
| `cache/` | both | parsed rows of every clean deck, by deck hash |
| `run/workerN/` | both | the last deck of each worker and ngspice's output |
| `signoff/fresh/report.json` | `signoff` | the verdict and every item that `signoff` judged |

`lib/samples/` holds committed copies of the inv_1 and nand2_1 samples, and sign-off holds them to the build.

## Sign-off

The project needs the `signoff` tool, which the chip machine carries. The project never edits, wraps or copies its checks. `make test` runs it as `signoff run signoff/fresh.toml`, and it judges the library as read by OpenSTA and Yosys, its function, its delay and slew on and off the grid against fresh ngspice runs, its capacitance and its median against the kit's tables.

The last line that `signoff` prints is the verdict.

| verdict | meaning |
|---|---|
| `SIGNOFF PASS` | Every check passed. Only this verdict is signed off. |
| `SIGNOFF OPEN` | Every failure stands on `signoff/pending`. |
| `SIGNOFF FAIL` | Something failed that the pending list does not hold. |

`signoff/fresh.toml` lists all 24 cells of the design (eight cells at hvt, svt and lvt), so every cell not built yet shows as missing and stands on the pending list. It includes the locked `signoff/wearpath.limits.toml`, which is copied unchanged from the project's locked files and holds the accuracy limits. Never edit the limits file.

## Budget

CI must end within 45 minutes on two cores. The table gives each stage of `make test` with its minutes and peak memory. The figures were measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit 1d13328 with an empty HOME, on 2026-12-19. Each make stage prints its own line that starts with `budget:`, which gives its seconds and the peak memory of its largest process.

| stage | minutes | peak memory of its largest process |
|---|---|---|
| setup | 0.7 | 148 MiB |
| characterize | 11.4 | 140 MiB |
| vth | 0.1 | 105 MiB |
| pytest | 2.5 | 156 MiB |
| signoff | 0.1 | 359 MiB |
| pending | 0.0 | 11 MiB |
| total | 14.9 | 359 MiB |

When a stage grows past its line, the sample narrows before any bound or grid is eased.

## Where to read more

| document | where | what it gives you |
|---|---|---|
| Method | `doc/method.rst` | the method as built, and the rules that later parts must follow |
| Design review | `doc/design_review.rst` | the findings of the design review and the cases of the second review of the plan, with what covers each |
| accuracy pages | `doc/results/` | pages generated from the report of a `signoff` run, each naming its run |
