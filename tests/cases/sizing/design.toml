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

# ------------------------------------------------------------------------------
#  Clock drivers clk_drv
# ------------------------------------------------------------------------------
# The supply switch, the last stages and their pre-driver are sized from the
# pump's edge current; the logic below them is taken as given, each with its
# reason (design notes, section 14).

[drivers]
l            = 0.5       # um, sized devices
edge         = 8         # the clock edge is the period over this at the slowest clock
switch_drop  = 0.030     # V, supply switch at the edge peak
switch_nwell = 0.3       # V, supply switch n-well under its source while EN is high
share        = 20e-9     # A, drivers with EN low at the leakiest corner
reason       = "a supply switch passes its rail's current at the slowest corner, edges included, with at most 30 mV of drop and leaks within its 20 nA share of the 100 nA standby row; each last stage makes an edge of one eighth of the period at the slowest clock, as the pump's sizing took, and no faster, because a 0.5 us falling edge coupled the stage-2 bulk nets below VD0 (design notes, section 14)"

[drivers.start_cap]      # cmim from VIN to ENIB
w      = 10.0
l      = 10.0
count  = 1
reason = "ENIB rises with VIN through this plate, so the clamps hold the clocks at 0 V while the logic on a 0.3 V supply settles; without it the capacitor well feed lifted both clocks to 133 mV at 2.4 us at ss_0c (hand runs, design notes, section 14)"

[drivers.fixed.en_p]     # MEP, ENB and the supply switch n-well to VIN
w      = 2.0
l      = 0.5
ng     = 1
reason = "drives the supply switch n-well back to VIN within a few microseconds of EN falling at ss_0c"

[drivers.fixed.en_n]     # MEN, ENB to VSS
w      = 0.15
l      = 2.0
ng     = 1
reason = "holds the supply switch n-well at 0 V while EN is high, against junction current alone; off with VIN across while EN is low, where an NMOS of 1 um at L = 0.5 um leaks about 5 nA at ff_70c"

[drivers.fixed.gate_p]   # MGP, supply switch gate to VIN
w      = 4.0
l      = 0.5
ng     = 1
reason = "its 0.3 V gate drive at ss_0c must win against MGN, whose gate sits 0.2 V over its source on VNEG while EN is low and VNEG has not yet discharged"

[drivers.fixed.gate_n]   # MGN, supply switch gate to VNEG, in an isolbox on VNEG
w      = 0.15
l      = 2.0
ng     = 1
reason = "narrow and long, because with EN low and its source on VNEG its gate at 0 V is 0.2 V over its source"

[drivers.fixed.feed]     # MFC, capacitor well net from VIN
w      = 400.0
l      = 0.5
ng     = 40
reason = "the capacitor well net carries about 0.2 nF of isolbox junction, and 400 um with 0.3 V of gate drive brought it to VIN about 20 us after a 1 us VIN step at ss_0c, while the VIN step itself lifted the clocks by less than 3 mV (hand runs, design notes, section 14)"

[drivers.fixed.hold_p]   # MHP, well sense, strong side
w      = 2.0
l      = 0.5
ng     = 1
reason = "strong against MHN, so that RDYB falls only once the capacitor well net stands near VIN"

[drivers.fixed.hold_n]   # MHN, well sense, weak side
w      = 0.5
l      = 2.0
ng     = 1
reason = "weak against MHP, which raises the sense threshold towards VIN"

[drivers.fixed.nor_p]    # MIP1, MIP2, ENI series pair
w      = 2.0
l      = 0.5
ng     = 1
reason = "a series pair with 0.3 V of drive at ss_0c raises ENI within a few microseconds"

[drivers.fixed.nor_n]    # MIN1, MIN2, ENI to VSS
w      = 1.0
l      = 0.5
ng     = 1
reason = "pulls ENI down as EN falls; the NMOS with 0.3 V of drive is about 40 times the PMOS at ss_0c"

[drivers.fixed.inv_p]    # MJP, ENIB to VIN
w      = 2.0
l      = 0.5
ng     = 1
reason = "raises ENIB, the clamps' gate, as ENI falls"

[drivers.fixed.inv_n]    # MJN, ENIB to VSS
w      = 0.15
l      = 2.0
ng     = 1
reason = "pulls ENIB down against the start plate once ENI rises; off with VIN across while EN is low, so narrow and long"

[drivers.fixed.sense_p]  # MSAP, MSBP, other clock low
w      = 4.0
l      = 0.5
ng     = 1
reason = "a series pair, gated by the other clock and by ENIB, raises the sense node within about half a microsecond at ss_0c; 0.5 um at L = 1 um took 5 us and left both clocks low for most of a half period (hand runs); while EN is low the pair is off and holds VIN, which a PMOS leaks about 30 times less than an NMOS at ff_70c"

[drivers.fixed.sense_n]  # MSAN, MSBN
w      = 1.0
l      = 1.0
ng     = 1
reason = "the NMOS with 0.3 V of drive is about 40 times the PMOS per um at ss_0c, so 1 um puts the sense threshold below VIN / 2 and a phase starts only once the other clock has mostly fallen"

[drivers.fixed.nand_p]   # two parallel PMOS of each phase NAND
w      = 2.0
l      = 0.5
ng     = 1
reason = "two parallel PMOS; the NAND output drives only the level shift, about 30 fF"

[drivers.fixed.nand_n]   # two series NMOS of each phase NAND
w      = 0.5
l      = 1.0
ng     = 1
reason = "a stack of two with 0.3 V of drive, several times the PMOS side at every corner; off with VIN across while EN is low"

[drivers.fixed.shift_p]  # MLAP, MLBP, level shift to VIN
w      = 4.0
l      = 0.5
ng     = 1
reason = "with 0.3 V of gate drive it must win against the level shift NMOS, whose gate at 0 V is 0.2 V over its source on VNEG: 13 nA against 1.2 nA at ss_0c and 1.2 uA against 33 nA at ff_70c (single-device points, design notes, section 14)"

[drivers.fixed.shift_n]  # MLAN, MLBN, level shift to VNEG, in isolboxes on VNEG
w      = 0.15
l      = 2.0
ng     = 1
reason = "narrow and long, for the least current with 0.2 V of gate drive while its output is high; with 0.5 V it still passes about 0.5 uA at ss_0c"

[drivers.fixed.buf1_p]   # MBAP, MBBP, first boosted buffer
w      = 0.5
l      = 0.5
ng     = 1
reason = "the first buffer with gates swinging from VNEG to VIN, which loads the level shift with only a few fF"

[drivers.fixed.buf1_n]
w      = 0.15
l      = 1.0
ng     = 1
reason = "off with VIN across while EN is low, and it drives only the second buffer's gates"

[drivers.fixed.buf2_p]   # MCAP, MCBP, second boosted buffer
w      = 1.0
l      = 0.5
ng     = 1
reason = "tapers from the first buffer to the sized pre-driver"

[drivers.fixed.buf2_n]
w      = 0.5
l      = 0.5
ng     = 1
reason = "as the second buffer PMOS"

[drivers.fixed.clamp]    # MKA, MKB, clocks to VSS while ENIB is high
w      = 4.0
l      = 0.5
ng     = 1
reason = "holds each clock at 0 V while EN is low or the capacitor well net is rising, against the well's coupled current of a few hundred nA at ss_0c"

[drivers.fixed.footer]   # MFN1, MFN2, VNEG to the first buffers and pre-drivers, in isolboxes on VNEG
w      = 0.5
l      = 0.5
ng     = 1
reason = "two in series pass the pre-drivers' pull-down current of about 0.6 uA with 0.5 V of gate drive while ENI is high; while ENI is low it keeps the last stage's gates at VIN and the pull-ups off, and the four stacks behind it leak through it alone, where they passed about 1.4 nA each at ff_70c (drv_standby, hand run, design notes, section 14)"
