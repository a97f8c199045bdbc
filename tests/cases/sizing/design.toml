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
l             = 0.5      # um
input_forward = 0.3      # V, n-well under VIN of the input switch's forward-bias attempt
reason        = "the length at which the boosted input switch was compared with a single-device ngspice point (design notes, section 12.5); the input switch is also sized with its n-well 0.3 V under VIN, the forward bias of its attempt, and that width is printed beside its own (design notes, section 12)"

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

# EN steering: EN inverted on VIN (ENB), ENH at the NWB level, GSW between
# NWB and VNEG, and the input switch n-well NWI between VIN and NWB. Every
# device that conducts against another is ratioed below (design notes, section 12).

[steering.logic_p]       # MEP, ENB to VIN
w      = 2.0
l      = 0.5
ng     = 1
reason = "ENB must rise within a few microseconds of EN falling at ss_0c, where a PMOS with 0.3 V of drive passes a few nA/um; it is on while EN is low, so its width costs no standby current"

[steering.logic_n]       # MEN, ENB to VSS
w      = 0.5
l      = 5.0
ng     = 1
reason = "off while EN is low with VIN across it, 1.2 nA at ff_70c; it meets no contention"

[steering.level_p]       # MKP, ENH to NWB, gate ENB
w      = 0.15
l      = 15.0
ng     = 1
reason = "weak, so that MKN pulls ENH down against it when EN falls with NWB at 1.05 V (65 nA against 196 nA at ss_0c); its gate is ENB, so it pulls ENH up at full NWB drive while EN is high"

[steering.level_n]       # MKN, ENH to VSS, gate ENB
w      = 1.0
l      = 1.0
ng     = 1
reason = "wins against MKP with 0.3 V of drive at every corner; on while EN is low, and while running its 6.5 nA of leakage at ff_70c is drawn from NWB"

[steering.gate_p]        # MGP, GSW to NWB, gate ENH
w      = 0.15
l      = 5.0
ng     = 1
reason = "lifts GSW from VNEG to NWB within a microsecond when EN falls (0.7 uA at 1.05 V), and loses to MGN when EN rises with NWB near VIN (15 nA against 29 nA at ss_0c with NWB at 0.5 V)"

[steering.gate_n]        # MGN, GSW to VNEG, gate EN
w      = 0.5
l      = 20.0
ng     = 1
reason = "its off current is the selector output's only load of note while EN is low; at L = 5 um its 1.2 nA at ff_70c held NWB 20 mV under its highest input through the selector's dead band (design notes, section 12), 0.48 nA at L = 20 um"

[steering.well_p]        # MW1 and MW2, NWI to VIN and to NWB
w      = 0.15
l      = 15.0
ng     = 1
reason = "the n-well of the input switch draws junction current only, and MW1 and MW2 conduct together for a moment at each EN edge, so both are weak: 0.27 uA at most from NWB to VIN"
