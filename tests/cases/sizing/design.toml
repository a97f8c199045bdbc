# ==============================================================================
#  design.toml -- own test case: the first cut of designs/startup.toml
# ==============================================================================
# coldstart size reads this file and writes build/startup.sized.json. Entries
# below the budgets are taken as given, each with its reason.

kit  = "ihp-sg13g2"
cell = "cp_dbb"

# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------

[targets]
vin       = 0.3          # V
iout      = 2e-6         # A, the 2 uA row
vout      = 0.5          # V, at IOUT
cout      = 168e-12      # F
fc_target = 8e-6         # A/V, at the slowest clock
vneg      = -0.2         # V, boosted gate rail while EN is high
swing     = 1.0          # clock swing over VIN that the sizing takes

[targets.clock]          # Hz, oscillator target at each corner
ss_0c  = 60e3
tt     = 200e3
ff_70c = 700e3

# ------------------------------------------------------------------------------
#  Budgets
# ------------------------------------------------------------------------------

[budgets]
input_drop  = 0.030      # V, input switch, refill peaks included, slowest clock
input_off   = 10e-9      # A, input switch off, leakiest corner
vd0_ripple  = 0.020      # V, peak to peak
output_drop = 0.010      # V, output switch at the peak of a stage-2 delivery
knee_ratio  = 2.0        # knee frequency over the clock, slowest clock
gate        = 1e-6       # A, gate current of the four flying nodes, leakiest corner
reservoir   = 0.6        # reservoir over one stage-1 node, gate and cmim area

[budgets.reasons]
input_drop  = "a supply switch passes its rail's current, edges included, with at most 30 mV of drop (the plan, section 4.6)"
input_off   = "the pump input switch's share of the 100 nA standby row (the plan, section 4.6)"
vd0_ripple  = "VD0 is the stage-1 low rail, so its sag at the end of a charge phase comes off VOUT, and a DSCC dump that lifts it above VIN forward-biases the input switch's VD0-side junction; 20 mV keeps the sag within the 30 mV drop and the lift far below the 0.35 V junction limit"
output_drop = "the output switch carries each stage-2 delivery in series with the stage-2 PMOS, so it is sized at the delivery's peak current; 10 mV there is about 2 mV of VOUT at the mean current and a small part of the stage-2 knee"
knee_ratio  = "complete charge transfer with the knee frequency at least twice the clock (the plan, section 3.3)"
reservoir   = "cold start shares VD0 with the stage-1 nodes by area"
gate        = "the MOS capacitors' gate current is a load on the pump nodes while running; half of IOUT at the leakiest corner, against about 0.5 uA to 0.8 uA for the plan's constructions (section 4.3), keeps the stage-2 NMOS capacitor out, which would take about three times the PMOS one's"

# ------------------------------------------------------------------------------
#  Sizing choices
# ------------------------------------------------------------------------------

[switches]               # main-stage switches; widths are sized
nmos_l     = 1.0         # um
pmos_l     = 0.5         # um
finger_max = 10.0        # um
reason     = "long NMOS for the low threshold of long channels (the plan, section 2, fact 1) and the PMOS length of cp_stage1; fingers up to 10 um, the top of the model's width range"

[supply_switches]        # input and output switch; widths are sized
l      = 0.5             # um
reason = "the length of the boosted supply switch figures (the plan, section 4.5)"

[capacitors]             # flying and reservoir MOS capacitors; areas are sized
finger_w      = 10.0     # um
ng_max        = 20
constructions = ["nmos", "pmos"]
reason        = "10 um fingers and up to 20 fingers an instance keep a node to a few tens of instances; nmos_bulk is left out because its table holds the bulk 0.3 V below in both phases, which no flying node has"

# ------------------------------------------------------------------------------
#  Stage 1 DSCC and bulk nets
# ------------------------------------------------------------------------------

[stage1]
dscc_n_bulk        = "VSS"
dscc_n_bulk_reason = "as in cp_stage1, whose DSCC NMOS passes VD0 near VIN with its bulk on the substrate (0.3 V reverse while off)"

[stage1.dscc_p]
w      = 4.0
l      = 0.5
ng     = 1
reason = "the DSCC PMOS of cp_stage1, which held its stage bench's forward-bias row; not sized from the bulk-net charge yet"

[stage1.dscc_n]
w      = 4.0
l      = 1.0
ng     = 1
reason = "the DSCC NMOS of cp_stage1; not sized from the bulk-net charge yet"

[stage1.bulk_cap]        # one unit from each bulk net to VSS
w      = 36.5
l      = 36.5
count  = 1
reason = "2 pF from each bulk net to VSS held the forward bias and NWell margin of cp_stage1 (design notes, section 6)"

# ------------------------------------------------------------------------------
#  Stage 2 DSCC and bulk nets
# ------------------------------------------------------------------------------

[stage2]
dscc_n_bulk        = "source"
dscc_n_bulk_reason = "the stage-2 low rail VD1 sits near 2 VIN, so the DSCC NMOS has its own isolbox with its p-well on its source, not on VSS"

[stage2.dscc_p]
w      = 4.0
l      = 0.5
ng     = 1
reason = "the stage-1 DSCC PMOS size, which the stage-2 bulk nets have not been checked against"

[stage2.dscc_n]
w      = 4.0
l      = 1.0
ng     = 1
reason = "the stage-1 DSCC NMOS size, which the stage-2 bulk nets have not been checked against"

[stage2.bulk_cap]
w      = 36.5
l      = 36.5
count  = 1
reason = "the stage-1 bulk-net capacitor, 2 pF to VSS (design notes, section 6)"

# ------------------------------------------------------------------------------
#  Auxiliary stage, selector and EN steering
# ------------------------------------------------------------------------------

[aux.switch_n]
w      = 1.0
l      = 1.0
ng     = 1
reason = "VD3 feeds only static wells, so its switches carry junction leakage alone"

[aux.switch_p]
w      = 1.0
l      = 0.5
ng     = 1
reason = "VD3 feeds only static wells, so its switches carry junction leakage alone"

[aux.capacitor]          # one unit per auxiliary node, about 0.4 pF
w      = 16.5
l      = 16.5
count  = 1
reason = "the plan's 0.4 pF auxiliary capacitors (section 4.2)"

[selector]               # every PMOS of the three two-input cells
w      = 10.0
l      = 0.5
ng     = 1
reason = "the plan's 10 um by 0.5 um selector branch (section 4.2); not sized from the NWB rise at cold start yet"

[selector_vin]           # the pair of the last cell, VIN against the rest
w      = 10.0
l      = 0.5
ng     = 1
reason = "the plan's 10 um by 0.5 um selector branch (section 4.2)"

[steering.nmos]
w      = 1.0
l      = 1.0
ng     = 1
reason = "placeholder until the EN logic is designed"

[steering.pmos]
w      = 0.5
l      = 2.0
ng     = 1
reason = "placeholder until the EN logic is designed"
