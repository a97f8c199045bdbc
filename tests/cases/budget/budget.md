# coldstart

## 3. Time budget

The stage bench runs 40 clock periods (400 us) with one ngspice thread. The cost of its slowest corner is listed below.

| bench | netlist | slowest corner | ms per point |
|---|---|---|---|
| stage | signoff's (Magic, R-C) | ff_70c | 0.259 |

The largest time step of every bench, as steps a clock period, and its length in clock periods at each corner are listed below. A DC bench has no step or period.

| bench | steps a period | periods at ss_0c | periods at tt | periods at ff_70c | points at the slowest corner | ms a point | seconds at the slowest corner |
|---|---|---|---|---|---|---|---|
| stage | 500 | 40 | 40 | 40 |  |  |  |
| stage_step | 500 | 41 | 41 | 41 |  |  |  |
| pump_rl500 | 200 | 60 | 80 | 100 |  |  |  |
| pump_load2u | 200 | 60 | 80 | 100 |  |  |  |
| pump_rl100 | 200 | 60 | 80 | 100 |  |  |  |
| pump_enstep | 200 | 92 | 140 | 260 |  |  |  |
| pump_standby | DC | - | - | - |  |  |  |
| drv_rl500 | 1,000 | 60 | 80 | 100 |  |  |  |
| drv_load2u | 1,000 | 60 | 80 | 100 |  |  |  |
| drv_rl100 | 1,000 | 60 | 80 | 100 |  |  |  |
| drv_standby | DC | - | - | - |  |  |  |

## 4. Models and proof

The models are fitted to the gm/ID tables.
