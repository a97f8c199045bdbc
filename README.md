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
| tt | 20,898 | 3.18 | 0.152 |
| ss_0c | 20,753 | 2.80 | 0.135 |
| ff_70c | 20,878 | 3.07 | 0.147 |

The plan's estimate for an extracted netlist was 3 ms to 10 ms a point. The extracted cp_stage1, with capacitance only, 12 MOS devices, 32 MIM units and 45 wiring capacitors, costs 20 to 70 times less. The whole pump holds several such stages, drivers and the oscillator, so its cost is to be measured again on cp_dbb.

Inside `make test` the corners of a bench run at once, and `make timing` prints the cost of each run. The slowest corner of each bench in the same clean clone is listed below.

| bench | netlist | slowest corner | ms per point |
|---|---|---|---|
| stage | signoff's (Magic) | tt | 0.188 |
| stage_step | signoff's (Magic) | tt | 0.195 |
| stage | klayout-pex, with isolbox | ff_70c | 0.193 |
| stage_step | klayout-pex, with isolbox | tt | 0.254 |

Each step of `make test` was timed on its own in a clean clone with an empty HOME (8 cores, 2026-12-22). The table below gives the wall time of each.

| step | wall time | contents |
|---|---|---|
| install | 0.3 s | pytest was already present |
| generate | 0.2 s | schematic and symbol of cp_stage1 |
| netlists | 0.3 s | xschem netlist |
| layout | 2.3 s | klayout.db layout |
| extract | 31.4 s | klayout-pex install into a new environment and extraction (9 s of it) |
| tests | 1.0 s | 60 pytest cases |
| signoff | 10.4 s | startup (DRC, LVS, extraction, two benches at three corners) and chopper |
| crosscheck | 10.6 s | two benches at three corners on both netlists |
| timing | 0.7 s | run costs |

A whole run of .ci/run in a clean clone took 62 s of wall time.
