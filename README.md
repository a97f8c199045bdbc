# coldstart

coldstart sizes thermoelectric cold-start circuits on IHP SG13G2 and writes their schematics, layouts and benches. The first block is the start-up charge pump and oscillator with dynamic bulk biasing. Its first central cell, cp_stage1, is stage 1 of the bulk-biased pump with its DSCC and is laid out and signed off. The whole pump, cp_dbb, is sized by the tool and signed off at schematic level with bench clocks, running and with EN low.

## 1. Commands

The project is used through two commands.

| command | what it does |
|---|---|
| `make run` | installs what is missing, builds the tables, sizes the pump, writes its schematic and benches and runs pump_rl500 at tt |
| `make test` | installs what is missing, builds every netlist, layout, extracted netlist and table from source, runs the proof, the tests, `signoff run` on both blocks and the isolbox crosscheck, and prints the open items |
| `make knee` | sweeps the knee bench of both pump stages from 10 kHz to 10 MHz at every corner, outside CI, and copies its points under tests/cases/knee/full |

CI runs `.ci/run`, which calls `make test`.

## 2. Tools

The flow needs ngspice, xschem, KLayout and the IHP SG13G2 kit under PDK_ROOT. Sign-off is the tool `signoff`, which the project needs installed and does not ship. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the one list of open items.

`make extract` also needs Python 3.12 from pyenv, into which it installs klayout-pex 0.6.12 under build/kpex. signoff's own extraction leaves out the isolbox junctions, so `make crosscheck` runs the stage rows again on the klayout-pex netlist, which keeps them (design notes, section 8).

## 3. Time budget

CI must end within 60 minutes on a machine of two cores, and the project holds it to 40 minutes until the whole block exists, which leaves room for the VNEG pump, the pump variants and the ring. `make test` runs its steps in the order below. klayout-pex runs beside the proof and pytest beside signoff, because each of them keeps one core busy. The wall time of each step comes from one run of .ci/run in a clean clone of commit 5fc95ac with an empty HOME and a bare environment, held to two cores with `taskset -c 0,1`, on an otherwise idle machine (2026-12-24). It took 37 min 38 s in all.

| step | wall time | contents |
|---|---|---|
| install, tables, size, generate, netlists, layout | 2 min 58 s | pytest check, 54 gm/ID and 9 capacitor runs, three edge runs of the drivers, schematics, netlists, cp_stage1 layout |
| extract beside proof | 3 min 47 s | klayout-pex of cp_stage1; model fits, switch and pump proof, short knee sweep (20 runs) |
| tests beside signoff | 20 min 37 s | pytest (666 cases, 302 s); `signoff run` on startup (DRC, LVS, R-C extraction, 11 benches at three corners in 1,086 s, two faults in 149 s) and chopper |
| crosscheck | 10 min 12 s | 21 runs on the klayout-pex and isolbox netlists |
| timing, pending | 4 s | run costs and open items |
| whole .ci/run | 37 min 38 s | exit status 0, both sign-off runs SIGNOFF OPEN |

Every bench is listed below with its largest time step (steps a period), its length in clock periods at each corner and, from the same run, its time points, milliseconds a point and seconds at the corner where its run took longest in `signoff run` (`make timing`). pytest shared the two cores with signoff for its first five minutes, so the pump benches that ran then cost 1.7 ms to 2.9 ms a point, against 1.0 ms to 1.2 ms in runs of their own (design notes, section 11.6). A test reads the steps and periods from the generated decks and holds them to this table, so a bench that grows fails until the table grows with it (design notes, section 15.4). pump_standby and drv_standby take DC ramps of 10 mV.

| bench | steps a period | periods at ss_0c | periods at tt | periods at ff_70c | points | ms a point | seconds |
|---|---|---|---|---|---|---|---|
| stage | 500 | 40 | 40 | 40 | 20,485 at ff_70c | 0.467 | 9.6 |
| stage_step | 500 | 41 | 41 | 41 | 21,000 at tt | 0.467 | 9.8 |
| pump_rl500 | 200 | 60 | 80 | 100 | 13,420 at ss_0c | 1.945 | 26.1 |
| pump_load2u | 200 | 60 | 80 | 100 | 17,734 at tt | 1.777 | 31.5 |
| pump_rl100 | 200 | 60 | 80 | 100 | 21,646 at ff_70c | 2.904 | 62.9 |
| pump_enstep | 200 | 92 | 140 | 260 | 30,871 at tt | 2.939 | 90.7 |
| pump_standby | DC | - | - | - | - | - | - |
| drv_rl500 | 1,000 | 60 | 80 | 100 | 102,905 at ff_70c | 1.841 | 189.5 |
| drv_load2u | 1,000 | 60 | 80 | 100 | 102,908 at ff_70c | 1.692 | 174.1 |
| drv_rl100 | 1,000 | 60 | 80 | 100 | 102,885 at ff_70c | 1.774 | 182.5 |
| drv_standby | DC | - | - | - | - | - | - |

The crosscheck runs the stage benches on the klayout-pex netlist and five benches on the isolbox netlists, with the same decks. Their cost at the corner where each took longest, from the same run, is listed below.

| bench | netlist | points | ms a point | seconds |
|---|---|---|---|---|
| stage | klayout-pex, capacitance and isolbox | 20,771 at tt | 0.158 | 3.3 |
| stage_step | klayout-pex, capacitance and isolbox | 21,223 at tt | 0.173 | 3.7 |
| pump_rl500 | cp_dbb isolbox | 22,995 at ff_70c | 1.333 | 30.7 |
| pump_enstep | cp_dbb isolbox | 57,714 at ff_70c | 1.326 | 76.5 |
| drv_rl500 | cp_dbb and clk_drv isolbox | 102,787 at ff_70c | 1.922 | 197.6 |
| drv_load2u | cp_dbb and clk_drv isolbox | 102,745 at ff_70c | 1.966 | 202.0 |

The driver benches take a thousandth of the period a step against the pump benches' two hundredth, because a longer step lets the drivers' inner chain switch within one step and stop ngspice (design notes, section 15.2). That cost stands in signoff/pending. The bench lengths at tt and ff_70c were cut from 120 and 200 periods to 80 and 100 where every figure had settled (design notes, section 15.1). A clean clone of b7474a0 held to two cores took 86 min 29 s, and one of db230a8, without the crosscheck's second runs on signoff's netlist but with the earlier lengths, took 60 min 12 s while hand runs shared the machine's other cores (2026-12-23).

The gm/ID tables hold 849,420 points a file, 286 MB in all under build/gmid, and are never committed. The capacitor tables (three constructions at three corners) take 10.8 kB a file.

## 4. Models and proof

`coldstart proof --models` fits the models to the gm/ID tables for each device, corner, length and finger width that cp_stage1 uses, and prints each fit's residual against its bound. The prediction is one continuous form, the EKV interpolation between the strong-inversion on resistance of equation (2) and the weak-inversion current of equation (3) of the reference paper, with the threshold of equation (1). The paper's two forms are fitted and printed beside it. For each switch and DSCC device the proof prints the VTH, the on resistance and the off current at its on-state and off-state bias (designs/cp_stage1_bias.toml). The on resistance has four figures: the continuous form, the paper's form that applies (named), the table's own VDS / ID at 10 mV, and a single-device ngspice bench. A ratio of the continuous form to ngspice beyond 1.5 either way, or a slowest or leakiest corner that the continuous form places elsewhere than ngspice, is a miss. Every miss stands as a `proof:` row in signoff/pending, and a test fails when the rows and the misses differ.

`make tables` also builds the capacitor table of the MOS capacitors that the pump's flying capacitors use (design notes, section 10). `coldstart capacitor --check` then compares the charge that the table gives for a step from 0.26 V to 0.3 V with a transient of a single capacitor in ngspice, and fails the step beyond 10%.

## 5. Pump sizing

`coldstart size designs/startup.toml` sizes cp_dbb from the design file's targets and budgets and writes build/startup.sized.json through a temporary name. It reads the gm/ID and capacitor tables under build/gmid, the corners of signoff/startup.limits.toml, rules MIM.g and MIM.gR from the kit's DRC rule values, and cap_cmim per um2 from one ngspice AC run per corner. Every failure is one line and exit status 2, and the sized file is then left as it was.

Each flying node is sized from the charge it moves per half period at 2 uA and the slowest clock, integrated over the capacitor table between its two phase voltages, together with its bulk net's swing and the gate capacitance of the switches on it. The two stages share the swing that the target f C allows, and the tool takes the construction, length and split of least gate area whose gate current stays within its budget at the leakiest corner. The switches are sized at the slowest clock for a knee frequency of twice the clock, with RON read from the continuous form as VDS / ID at 10 mV. A switch gated by a flying node is read at the mean of its drive at the start and at the end of its transfer, and an NMOS switch with its bulk on its source. The input switch and the VD0 reservoir are sized together from VD0's drop and ripple and from a share of a stage-1 node's area for cold start, and the output switch from its drop at the peak of a stage-2 delivery. The DSCC, bulk-net capacitors, auxiliary stage, selector and EN steering are taken from the design file with their reasons. The run of 2026-12-23 gave the figures below at ss_0c and 2 uA (design notes, section 11).

| figure | value |
|---|---|
| clock taken by the sizing | 60 kHz, 90% of VIN |
| stage 1 node | nmos, L = 10 um, 24,000 um2, 5 cmim units of 69.28 um |
| stage 2 node | nmos, L = 10 um, 20,000 um2, 4 cmim units of 70.71 um |
| reservoir | nmos, L = 10 um, 19,600 um2, 4 cmim units of 70 um |
| switches, W | stage 1 NMOS 90 um, PMOS 10 um; stage 2 NMOS 140 um, PMOS 8,200 um; input 20 um, output 20 um |
| VD0, VD1, VOUT | 0.293 V, 0.480 V, 0.658 V mean and 0.637 V at the end of a delivery |
| knee over the clock | 2.22 (stage 1), 2.05 (stage 2) |
| VOUT, main switches at a quarter width | 0.506 V mean |
| MIM of the cell | 125,469 um2 of 174,800 um2 |

The one test on the built tables also runs the sized flying capacitors in an ngspice pump with ideal switches, and the phase voltages agree with the sizing within 1.5 mV.

The tool also sizes the input switch with its n-well 0.3 V under VIN, the forward bias of its attempt, and prints that width beside its own (10 um against 20 um in the run of 2026-12-23). The pump keeps its n-well on VIN while EN is high (design notes, section 12.5).

## 6. Pump with EN low

pump_standby takes the DC operating points of cp_dbb with EN, the clocks and VNEG at 0 V, first with VOUT free and then with VOUT held at 0.75 V. pump_enstep settles the cold start into 500 kOhm, holds EN low for 200 us and raises it again. Their rows hold the VIN current with EN low to 20 nA, the current into a held VOUT to 100 nA, VOUT to 95% of its load-only decay, the VIN current over the end of the window between 0 nA and 100 nA, the restart to 10 clock periods, and the forward bias and NWell margin of every junction. The worst figures of `signoff run` of 2026-12-23 on the schematic are listed below (design notes, section 12).

| figure | worst | corner |
|---|---|---|
| iin_na, VOUT free | 6.79 nA | ff_70c |
| irev_na, VOUT held at 0.75 V | 55.3 nA | ff_70c |
| vout_hold_pct | 101.3% | tt |
| iin_off_na | 0.010 nA to 0.72 nA | ss_0c to ff_70c |
| restart_periods | 0.75 | ff_70c |
| fwd_mv, EN step | 323.9 mV | tt |
| nw_margin_mv, EN step | -34.5 mV | ff_70c |

The NWell margin of the EN step misses at ff_70c, and by -202.2 mV on the netlist with the isolboxes, and stands in signoff/pending. The benches assume two orders of cells that are not built yet, and both stand as rows there: the drivers park the clocks one period after EN falls, and the VNEG pump takes VNEG back to 0 V within 20 us of EN falling.

## 7. Proof of the pump

`coldstart proof --pump` sets each figure that `coldstart size` predicts for cp_dbb beside an ngspice bench of the same devices and conditions, with the biases taken from the sized file: the on resistance of every sized switch, the off current of each DSCC device as a share of its on current, each flying node's charge per half period, and VCE at 500 kOhm in pump_rl500. It also runs pump_load2u at ss_0c on the cell with the main-stage switches at a quarter width, beside the sizing's prediction. `coldstart proof --knee` measures the knee frequency of each stage on its own bench. A ratio beyond 1.5 either way, an undecided knee or a worst corner placed elsewhere than ngspice places it is a miss, and a test fails when the misses and the `proof:` rows of signoff/pending differ. `make test` runs the knee sweep in its short form, ten points around the predicted knee at tt, and the full sweep of `make knee` is committed as points and read by a test. The worst figures of the runs of 2026-12-23 are listed below (design notes, section 13).

| figure | ratio, prediction over ngspice | misses |
|---|---|---|
| on resistance, six switches | 0.71 to 1.19 | none |
| DSCC off share | 0.21 to 1.02 | the DSCC PMOS at tt and ss_0c (3) |
| flying-node charge | 1.00 | none |
| VCE at 500 kOhm | 1.01 to 1.05 | none |
| knee frequency | 0.26 to 1.00, ff_70c undecided | ss_0c and ff_70c of both stages, lowest corner (6) |
| VOUT at 2 uA, quarter width | prediction 686.2 mV, measured -273.2 mV | both swings, not clearly below 500 mV (4) |

Two planted faults are [[fault]] entries of the startup configuration. quarter_switch_width cuts the main-stage switches to a quarter of their width in the sized file and fails the 2 uA row at ss_0c (-273.2 mV). swapped_dscc_phases exchanges the phase signals at the DSCC gates and is not caught by the VCE row (83.2% against 83.1% at ss_0c), because the DSCC high side does not lift its bulk net within a half period at any corner in the clean pump either (design notes, section 13.7). Both stand in signoff/pending.

## 8. Clock drivers

clk_drv drives CLK and CLKB from the logic-level phases PHI and PHIB through a gate-boosted supply switch, with clamps that hold the clocks at 0 V while EN is low and a feed of the flying capacitors' well net NWC whose sense holds the first edge (design notes, section 14). `coldstart size` sizes its supply switch, last stages and pre-drivers from the pump's own edge current, read from a run of cp_dbb at each corner on its isolbox netlist, and refuses in one line a driver whose EN-low current breaks its 20 nA share. drv_rl500, drv_load2u and drv_rl100 run the pump through clk_drv, and drv_standby takes the DC point of both cells with EN low. The worst figures of `signoff run` of 2026-12-23 on the schematics are listed below.

| figure | worst | corner |
|---|---|---|
| t_cross_us | 144.8 us | ss_0c |
| vce_pct | 75.1% | ff_70c |
| vout_mv at 2 uA | 668.9 mV | ss_0c |
| pce_pct | 24.7% | ss_0c |
| swing_pct | 91.3% | ff_70c |
| overlap_pct | 0 | all |
| drop_mv | 11.3 mV | ss_0c |
| iin_na, drivers with EN low | 17.05 nA | ff_70c |
| fwd_mv | 396.7 mV | ss_0c |
| nw_margin_mv | -19.8 mV | ss_0c |

fwd_mv misses at ss_0c and nw_margin_mv at every corner, and both stand in signoff/pending. The drivers cannot pump before VNEG arrives, and the pump's input switch is boosted at the same moment, while VD1 is still near 0 V. A hand run with the pump's switch gates held unboosted until the pump had run met both, so the start-up order belongs to the VNEG pump.

The driver benches take a largest time step of a thousandth of the period, against the pump benches' two hundredth. With the longer step the Newton iteration of the drivers' inner chain, whose PSP103 devices have no voltage limiting, can run to NaN and stop ngspice (design notes, section 15.2). Section 3 gives their cost.
