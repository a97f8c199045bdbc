# coldstart

coldstart sizes thermoelectric cold-start circuits on IHP SG13G2 and writes their schematics, layouts and benches. The first block is the start-up charge pump and oscillator with dynamic bulk biasing. Its first central cell, cp_stage1, is stage 1 of the bulk-biased pump with its DSCC.

## 1. Commands

The project is used through two commands.

| command | what it does |
|---|---|
| `make run` | installs what is missing, builds the cp_stage1 netlist and runs the stage bench at tt |
| `make test` | installs what is missing, builds every netlist, layout and extracted netlist from source, runs the tests, `signoff run` on both blocks and the isolbox crosscheck, and prints the open items |

CI runs `.ci/run`, which calls `make test`.

## 2. Tools

The flow needs ngspice, xschem, KLayout and the IHP SG13G2 kit under PDK_ROOT. Sign-off is the tool `signoff`, which the project needs installed and does not ship. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the one list of open items.

`make extract` also needs Python 3.12 from pyenv, into which it installs klayout-pex 0.6.12 under build/kpex. signoff's own extraction leaves out the isolbox junctions, so `make crosscheck` runs the stage rows again on the klayout-pex netlist, which keeps them (design notes, section 8).

## 3. Time budget

The stage bench runs 40 clock periods (400 us) with one ngspice thread. The seconds per time point on signoff's extracted netlist of cp_stage1 are listed below, one corner at a time (`signoff sim signoff/startup.toml stage --corner C` and `coldstart timing`, in a clean clone on this machine, 2026-12-22).

| corner | time points | seconds | ms per point |
|---|---|---|---|
| tt | 20,784 | 2.51 | 0.121 |
| ss_0c | 20,750 | 2.65 | 0.128 |
| ff_70c | 20,728 | 2.79 | 0.135 |

The plan's estimate for an extracted netlist was 3 ms to 10 ms a point. The extracted cp_stage1, with capacitance only, 12 MOS devices, 34 MIM units and 45 wiring capacitors, costs 20 to 80 times less. The whole pump holds several such stages, drivers and the oscillator, so its cost is to be measured again on cp_dbb.

Inside `make test` the corners of a bench run at once, and `make timing` prints the cost of each run. The slowest corner of each bench in the same clean clone is listed below.

| bench | netlist | slowest corner | ms per point |
|---|---|---|---|
| stage | signoff's (Magic) | ff_70c | 0.134 |
| stage_step | signoff's (Magic) | ff_70c | 0.148 |
| stage | klayout-pex, with isolbox | ss_0c | 0.142 |
| stage_step | klayout-pex, with isolbox | ss_0c | 0.159 |

The gm/ID tables are swept by `make tables` in 54 ngspice runs (one a device, corner and length), 8 at once on this machine. The sweep took 6.2 s of wall time in the clean clone, and 15 s to 17 s when held to two cores with taskset (two runs by hand, 2026-12-22). The six tables hold 169,884 points each, 8.2 MB a file and 47 MB in all, under build/gmid, and are never committed.

Each step of `make test` was timed on its own in a clean clone with an empty HOME (8 cores, 2026-12-22). The table below gives the wall time of each.

| step | wall time | contents |
|---|---|---|
| install | 0.3 s | pytest was already present |
| generate | 0.3 s | schematic and symbol of cp_stage1 |
| netlists | 0.4 s | xschem netlist |
| layout | 2.7 s | klayout.db layout |
| extract | 29.1 s | klayout-pex install into a new environment and extraction (about 9 s of it) |
| tables | 6.4 s | gm/ID tables, both devices at three corners |
| proof | 2.1 s | model fits and single-device benches |
| tests | 14.6 s | 168 pytest cases |
| signoff | 8.0 s | startup (DRC, LVS, extraction, two benches at three corners) and chopper |
| crosscheck | 7.2 s | two benches at three corners on both netlists |
| timing | 0.8 s | run costs |

A whole run of .ci/run in a clean clone took 78 s of wall time.

## 4. Models and proof

`coldstart proof --models` fits the equation models of the reference paper (threshold with body effect, on resistance, sub-threshold current) to the gm/ID tables for each device, corner and length that cp_stage1 uses, and prints each fit's residual against its bound. It then prints the model's VTH, RON and off current of each switch and DSCC device beside a single-device ngspice bench at its on-state and off-state bias (designs/cp_stage1_bias.toml), with their ratio. A ratio beyond 1.5 either way, or a slowest or leakiest corner that the model places elsewhere than ngspice, is a miss. Every miss stands as a `proof:` row in signoff/pending, and a test fails when the rows and the misses differ.
