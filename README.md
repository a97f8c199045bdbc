# coldstart

coldstart sizes thermoelectric cold-start circuits on IHP SG13G2 and writes their schematics, layouts and benches. The first block is the start-up charge pump and oscillator with dynamic bulk biasing. Its first central cell, cp_stage1, is stage 1 of the bulk-biased pump with its DSCC.

## 1. Commands

The project is used through two commands.

| command | what it does |
|---|---|
| `make run` | installs what is missing, builds the cp_stage1 netlist and runs the stage bench at tt |
| `make test` | installs what is missing, builds every netlist and layout from source, runs the tests, `signoff run` on both blocks and prints the open items |

CI runs `.ci/run`, which calls `make test`.

## 2. Tools

The flow needs ngspice, xschem, KLayout and the IHP SG13G2 kit under PDK_ROOT. Sign-off is the tool `signoff`, which the project needs installed and does not ship. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the one list of open items.

## 3. Time budget

The stage bench on the schematic netlist took 2.2 s to 2.5 s of wall time per corner (400 us of transient, run by hand with ngspice 45 on this machine, one thread per corner). A whole run of .ci/run on a clean clone took 4.8 s of wall time on this machine (8 cores, run by hand on 2026-12-22), with the stage bench on the schematic at three corners inside signoff. The seconds per time point on the extracted netlist and the time of each CI step on its own are not measured yet and stand in signoff/pending.
