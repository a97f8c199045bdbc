.. ============================================================================
..  design_notes.rst -- design notes of the start-up block
.. ============================================================================

Design notes
============

1. Stage 1 of the bulk-biased pump
-----------------------------------

cp_stage1 takes VIN and gives VD1. Its flying nodes X and Y are pumped by CLK and CLKB through the flying capacitors, whose top plates are the pump nodes. The NMOS switch of each branch connects VIN to its flying node and is gated by the opposite flying node. The PMOS switch connects the flying node to VD1 and is gated by the clock of the opposite phase, as in the reference paper (section 2.1). Each branch has one bulk net (BX, BY) that the NMOS p-well and the PMOS n-well share. Each NMOS sits in its own isolbox whose NWell is the port NWB.

The DSCC of each bulk net uses the rails VIN and VD1. The table below lists its devices.

======  ======  =====  ======  =====================================
device  kind    gate   rail    bulk
======  ======  =====  ======  =====================================
MHX     PMOS    X      VD1     NWB
MLX     NMOS    X      VIN     VSS (substrate)
MHY     PMOS    Y      VD1     NWB
MLY     NMOS    Y      VIN     VSS (substrate)
======  ======  =====  ======  =====================================

While CLK is low, X sits at VIN, MHX conducts and BX goes to VD1, which forward-biases the conducting NMOS and reverse-biases the PMOS. While CLK is high, X sits near 2 VIN, MHX is off with VGS of zero or above, MLX conducts and BX goes to VIN, which forward-biases the conducting PMOS.

2. Ports
--------

The ports of cp_stage1 are listed below.

=====  ======================================
port   description
=====  ======================================
VIN    stage input
VD1    stage output
CLK    pump clock, bottom plates of X
CLKB   pump clock, bottom plates of Y
NWB    isolbox NWell and DSCC n-well bias
VSS    substrate
=====  ======================================

3. First-cut sizes
------------------

The sizes in designs/cp_stage1.toml come from the budget of the plan (section 4.3 of the architecture). Two stages at f C = 8 uA/V give 720 mV into 500 kOhm. At the slowest clock of 60 kHz this needs 133 pF per flying node, built as 16 MIM units of 72.5 um by 72.5 um (7.9 pF each at 1.5 fF/um2, 126 pF per node). The unit stays below the 5,625 um2 limit of rule MIM.g. Rule MIM.gR recommends at most 174,800 um2 of MIM on the whole chip, and the 34 units of this cell take 170,900 um2 of it. The four flying nodes of the two-stage pump would need about twice that, so cp_dbb cannot build all its pump capacitance as MIM at this clock (a row in signoff/pending).

The switches were sized from single-device operating points read in ngspice (W = 10 um, VDS of 0.3 V in magnitude). The NMOS switch (L = 1 um) carries 480 nA/um at ss, 0 C with VGS = 0.3 V, and 1.1 uA/um with 0.3 V of forward bulk bias. In weak inversion the on resistance near VDS = 0 is UT over the saturation current, about 21 kOhm um, so 10 um gives a time constant with 133 pF of 0.3 us against a half period of 8.3 us. The PMOS switch (L = 0.5 um) is gated by a clock at 0 V while its flying node is near 2 VIN, so it sees VGS of -0.5 V to -0.6 V and carries 760 nA/um to 4.7 uA/um at ss, 0 C. Its off state sees VGS = VIN - VD1, which at ff, 70 C leaks 23 nA/um to 240 nA/um back from VD1. A width of 10 um keeps that reversion near 1 uA while the on state stays well inside the half period. The DSCC devices only swing the bulk nets and are 4 um wide.

Each bulk net carries a 2 pF MIM unit (36.5 um by 36.5 um) to VSS. It slows the rise of the bulk net to VD1 after the clock edge that drops its flying node below VIN, and so holds down the forward bias of the NMOS drain junction (section 6).

4. Stage bench and its limit
----------------------------

The stage bench (benches/stage.spice) drives cp_stage1 with clocks of VIN swing at 100 kHz into 250 kOhm and 20 pF, which draws about 2 uA at 500 mV. NWB is held at the higher of VIN and VD1, the least that the selector of the pump can give stage 1. The two-stage pump must keep VOUT at or above 500 mV at 2 uA, so the drop of both stages together is at most 400 mV. Half of it is given to stage 1, so the project row holds VD1 to at least 400 mV.

The table below gives the figures of the bench on the netlist extracted with wire resistance and capacitance (`signoff run signoff/startup.toml` inside `make test`, 2026-12-22).

=======  ========  ========  ============
corner   vout_mv   fwd_mv    nw_margin_mv
=======  ========  ========  ============
tt       534.7     289.6     2.2
ss_0c    509.7     294.5     1.6
ff_70c   515.4     279.9     -26.3
=======  ========  ========  ============

VD1 and the forward bias meet their rows at every corner. The NWell margin misses at ff, 70 C and stands in signoff/pending. There the high bulk net follows VD1 through the DSCC PMOS, whose gate drive is only VD1 - VIN (about 0.18 V at ff, 70 C), and lags VD1 by about 10 mV while VD1 falls between edges. At the clock crossover, when neither PMOS switch conducts, VD1 sags by another 20 mV in 50 ns, which the bulk net and its 2 pF cannot follow (200.05 us in a rerun of the schematic bench by hand).

5. Stage bench from a VIN step
------------------------------

The second stage bench (benches/stage_step.spice) starts with every node at 0 V, steps VIN from 0 V in 1 us and starts the clocks at 10 us. NWB comes from a cross-coupled pair of 10 um by 0.5 um PMOS on VIN and VD1 with their n-well on NWB, a transistor stand-in for the pump's selector, which does not exist yet. The bench covers the cold-start case of the plan's selector finding (R3.2). Its figures on the R-C extracted netlist are listed below (`signoff run signoff/startup.toml` inside `make test`, 2026-12-22).

=======  ========  ========  ============  ============
corner   vout_mv   fwd_mv    nw_margin_mv  nwb_ready_us
=======  ========  ========  ============  ============
tt       534.7     308.3     0.0           0.96
ss_0c    509.9     323.1     0.0           1.48
ff_70c   515.4     288.6     -20.1         0.67
=======  ========  ========  ============  ============

NWB reaches 97% of VIN well before the first clock edge. The margin of 0.0 mV at tt and ss, 0 C is the start, where every node is at 0 V. At ff, 70 C the margin is lost as on the first bench and stands in signoff/pending.

6. Attempts on the bulk-net rows
--------------------------------

The first cut had no bulk-net capacitor. On the extracted netlist it missed both forward-bias rows (357 mV on the stage bench and 364 mV on the step bench, at ff, 70 C) and both margin rows (-36 mV at ss, 0 C and -62 mV at tt). The worst forward bias was the drain junction of the NMOS switch (p-well BX over flying node X) just after CLK falls. X drops by the clock swing to about 0.22 V, below VIN, and its NMOS needs more than 0.5 us to recharge 126 pF back to VIN, while the DSCC PMOS, whose gate is X, pulled BX up to VD1 within 0.1 us. That peak was still 339 mV in the settled part of the run. On the step bench the bulk net followed the jump of VD1 at each clock edge faster than the selector could raise NWB (62 mV behind at 25.2 us at tt).

Five changes were tried by hand on the schematic netlist in ngspice at the three corners (2026-12-22, runs not kept). The table below gives the range of each figure over the three corners, on the stage bench unless it says step.

============================================  ===========  ============  ============================================
change                                        fwd_mv       nw_margin_mv  outcome
============================================  ===========  ============  ============================================
DSCC PMOS 16 um or 40 um wide                 291 to 360   -1 to -32     forward bias still 358 mV to 360 mV at ff
1 pF from each bulk net to VIN                289 to 323   -27 to 0.6    forward bias met, the bulk net lags VD1
selector PMOS 40 um or 100 um (step)          337 to 364   -34 to -165   NWB needs 20 us to 25 us to reach VIN at ss
0.5 pF to 2 pF from each bulk net to VD1      336 to 460   -52 to -278   the bulk net follows VD1 up at the start
2 pF from each bulk net to VSS (adopted)      277 to 302   -27 to 1.3    forward bias met, margin met at tt and ss
============================================  ===========  ============  ============================================

The adopted capacitor was drawn as one MIM unit per bulk net and gave the figures of sections 4 and 5 after extraction. Wider DSCC PMOS together with 2 pF (8 um and 16 um, 2 pF and 3 pF) did not raise the margin at ff, 70 C above -22 mV. The margin row asks the bulk net never to pass the instantaneous higher of VIN and VD1. The pump's selector takes VD2, VOUT and VD3 as well, which sit above VD1 once the pump runs, so the margin is to be judged again on cp_dbb with its real selector.

7. Layout and extraction
------------------------

The layout of cp_stage1 is drawn by coldstart/layout/cp_stage1.py in batch KLayout from the same sizes file as the schematic. The devices stand in one row under a channel of Metal3 tracks, one track a net, with the two capacitor arrays above. Each flying-node array is a 4 by 4 square of cmim units whose bottom plates share one Metal5 plate on the clock and whose top plates are joined on TopMetal2 to the pump node. Each main NMOS sits in its own isolbox with a ptap1 ring on its bulk net, the PMOS switches each have an n-well on their bulk net, and the two DSCC PMOS share one n-well on NWB. Ports and the inner nets are labelled on the Metal3 tracks in the top cell.

The two bulk-net MIM units sit below the device row, one on each side, with their bottom plates on VSS and their top plates joined on TopMetal2 to BX and BY.

The cell measures 603 um by 385 um (0.232 mm2, of which the 34 MIM units take 0.171 mm2). signoff extracts it with wire resistance and capacitance (`parasitics = "rc"`). In `signoff run signoff/startup.toml` inside `make test` (2026-12-22) it passed the kit's DRC, LVS with 42 devices and 6 ports, and extraction with 161 wiring capacitors of 2.16 pF in all and 214 wire resistors (21.2 kOhm in all, the largest 2.0 kOhm), and both stage benches ran on the extracted netlist at the three corners (sections 4 and 5). Every row kept its verdict against the extraction with capacitance only. The largest change was the forward bias of the stage bench at ss, 0 C, 294.5 mV against 301.9 mV, and no other figure moved by more than 2 mV. The stage bench on the schematic netlist (`signoff sim signoff/startup.toml stage --schematic`, 2026-12-22) gave figures within 2.1 mV of the extraction with capacitance only at every corner, so the layout moves no row.

8. Isolbox junctions after extraction
-------------------------------------

The netlist that signoff simulates for cp_stage1 does not keep the isolbox junctions. signoff extracts the cell with Magic, whose netlist holds the MOS devices, the MIM units and the wiring capacitance but no isolbox device, so neither the p-well to NWell junction (BX and BY to NWB) nor the NWell to substrate junction (NWB to VSS) is simulated. The kit's KLayout LVS (run_lvs.py, deep mode) does extract each isolbox as a three-terminal device (D$1 BX $I10 VSS isolbox, 146.6 um2), but its buried-layer terminal stays a net of its own and is not joined to NWB. klayout-pex 0.6.12 runs its own copy of that deck, which ties the buried layer to the NWell ring, and writes both isolbox devices on BX, NWB and VSS and BY, NWB and VSS with w = 13.1 um and l = 11.19 um, the form of the kit's isolbox subcircuit.

signoff cannot take that netlist. Given as the cell's extracted netlist it is refused because the schematic holds no isolbox (the schematic cannot hold one, since signoff's LVS does not accept an isolbox instance), and a command bench that runs the decks on it is refused because it does not read signoff's netlist. The item stands in signoff/pending as a 'tool:' row, and an own check stands in for it.

The stand-in works as follows. `make extract` runs klayout-pex (2.5D, capacitance only) in a Python 3.12 environment under build/kpex and converts its netlist with `coldstart kpex`. The conversion puts the ports in the cell's order, joins the capacitor-only NWell ring nets to the net they couple to most (NWB, 74% of their capacitance), adds pre_layout=0 to every MOS device, and takes the 34 cap_cmim units back from the schematic netlist, subtracting their model value from the plate capacitance that klayout-pex reports. klayout-pex gives the MIM units as plain capacitance (126.49 pF for each flying-node bank against the model's 126.34 pF, 2.009 pF for each bulk-net unit against 2.004 pF) because it does not extract cap_cmim. signoff's LVS matches the same 34 units in the layout. With wire resistance (RC mode) klayout-pex did not finish within 50 minutes on the MIM plates, so only capacitance is taken. `make crosscheck` then runs both stage decks at the three corners on the klayout-pex netlist and sets each row beside signoff's own figures (section 15.3). A row that signoff finds met must not be missed once the junctions are in. In the run of 2026-12-22 the crosscheck also ran the decks on signoff's netlist, which it no longer does, and those runs gave signoff's figures to every printed digit.

The figures with the isolbox junctions are listed below (make crosscheck, 2026-12-22).

==========  =======  ========  ========  ============  ============
bench       corner   vout_mv   fwd_mv    nw_margin_mv  nwb_ready_us
==========  =======  ========  ========  ============  ============
stage       tt       535.1     288.6     0.4
stage       ss_0c    510.7     302.1     1.0
stage       ff_70c   515.5     276.8     -26.0
stage_step  tt       535.1     307.2     0.0           1.10
stage_step  ss_0c    511.0     316.7     0.0           2.70
stage_step  ff_70c   515.6     294.0     -14.6         0.82
==========  =======  ========  ========  ============  ============

signoff's netlist carries wire resistance and the klayout-pex netlist does not, so the crosscheck sets the R-C netlist without the junctions against the capacitance-only netlist with them. Compared with signoff's extraction with capacitance only, the junctions move the stage bench by less than 1 mV. Against the R-C figures of section 4 the largest difference on the stage bench is the forward bias at ss, 0 C (302.1 mV against 294.5 mV), which the wire resistance and not the junctions explains. On the step bench NWB takes 2.70 us to reach 97% of VIN at ss, 0 C against 1.48 us, and the margin at ff, 70 C is -14.6 mV against -20.1 mV. The first cut, without bulk-net capacitors, moved by up to 33 mV (a margin of -7.3 mV against -36.2 mV at ss, 0 C on the stage bench). No row changes between met and missed, so the verdicts of signoff stand, although its figures for the step bench are not those of the drawn cell within this spread.

9. Device models against ngspice
--------------------------------

The sizing tool predicts each switch with one continuous form, the EKV interpolation ID = IS (ln²(1 + exp(xf)) - ln²(1 + exp(xr))) with IS = 2 n mu Cox (W/L) UT², xf = (VGS - VTH) / (2 n UT) and xr = xf - VDS / (2 UT). Its small-signal on resistance at VDS near 0 is given by 1/RON = (IS / UT) ln(1 + exp(x)) exp(x) / (1 + exp(x)) with x = (VGS - VTH) / (2 n UT). It tends to equation (2) in strong inversion and to the weak form of equation (3), with I0 = 2 n mu Cox UT², in weak inversion. The proof reads the form as VDS / ID at the bench's drop of 10 mV, as the bench itself is read, because in weak inversion that value lies up to 1.22 times above the small-signal one (the factor tends to (VDS / UT) / (1 - exp(-VDS / UT))). The off current is ID at the off-state VDS.

VTH is equation (1) plus a fitted offset. n is fitted at VSB = 0 and follows the body effect elsewhere as n = 1 + (n0 - 1) sqrt(phiS / (phiS + VSB)), because a single n over the VSB range left residuals of up to 0.65. mu Cox is the third parameter. The three are fitted per device, corner, length and finger width to the channel conductance ID / VDS of the gm/ID tables at VDS = 10 mV, over VGS - VTH from -0.35 V to 0.4 V and VSB from -0.35 V to 0.3 V. That span reaches from the off states of the stage-1 switches to just above the overdrive of MPX. The fit minimises the largest magnitude of ln(model / table), which must stay within 0.35, below ln 1.5. In the run below it was 0.192 to 0.216 for the NMOS fits (L = 1 um) and 0.295 to 0.302 for the PMOS fits (L = 0.5 um). The fits of equations (2) and (3) are kept and printed beside the continuous form.

The figures in this section come from `coldstart gmid` followed by `coldstart proof --models` (2026-12-22), with the tables at the switches' own finger widths (5 um for MNX and MPX, 4 um for MLX and MHX). The on resistance of each switch is listed below. The paper's form is the one that applies at the switch's VGS, (2) from VTH + 2 n UT up and (3) below. The table figure is VDS / (id_w W) at the on bias. ngspice is the single-device bench at VDS = 10 mV, and the ratio is the continuous form over ngspice.

=======  =======  ==========  ==============  ==========  ==========  =====
switch   corner   continuous  paper's form    table       ngspice     ratio
=======  =======  ==========  ==============  ==========  ==========  =====
MNX      tt       3.20 kOhm   3.05 kOhm (2)   3.32 kOhm   3.32 kOhm   0.96
MNX      ss_0c    7.92 kOhm   2.96 kOhm (3)   7.27 kOhm   7.28 kOhm   1.09
MNX      ff_70c   1.94 kOhm   2.13 kOhm (2)   2.19 kOhm   2.19 kOhm   0.89
MPX      tt       1.58 kOhm   1.98 kOhm (2)   1.78 kOhm   1.78 kOhm   0.89
MPX      ss_0c    1.89 kOhm   2.34 kOhm (2)   2.17 kOhm   2.17 kOhm   0.87
MPX      ff_70c   1.34 kOhm   1.69 kOhm (2)   1.50 kOhm   1.50 kOhm   0.90
MHX      tt       1.47 MOhm   1.32 MOhm (3)   1.55 MOhm   1.55 MOhm   0.94
MHX      ss_0c    16.8 MOhm   15.4 MOhm (3)   19.3 MOhm   19.3 MOhm   0.87
MHX      ff_70c   155 kOhm    118 kOhm (3)    148 kOhm    148 kOhm    1.05
MLX      tt       23.3 kOhm   10.2 kOhm (3)   24.7 kOhm   24.7 kOhm   0.94
MLX      ss_0c    111 kOhm    75.2 kOhm (3)   117 kOhm    117 kOhm    0.95
MLX      ff_70c   8.97 kOhm   9.09 kOhm (2)   10.5 kOhm   10.5 kOhm   0.85
=======  =======  ==========  ==============  ==========  ==========  =====

No on resistance misses. The paper's forms read as low as 0.41 of ngspice (MNX at ss, 0 C and MLX at tt), where the switch sits just below VTH + 2 n UT and equation (3) applies. There the two forms differ by 3.4 to 5 times. The table reads the bench within 0.12%, so the tables at the design's finger width hold the device, and the remaining error lies in the form. The continuous form reads 0.85 to 1.09 of ngspice, which is the fit's own error at the switches' biases. Read as the small-signal value instead, it would lie a further 1.02 to 1.22 times lower (most for MHX, in weak inversion), and MHX at ss, 0 C would fall to 0.72 of ngspice.

The off currents are listed below. The paper's form is equation (3) at the off-state VDS.

=======  =======  ==========  ==========  ==========  =====
switch   corner   continuous  (3)         ngspice     ratio
=======  =======  ==========  ==========  ==========  =====
MNX      tt       1.98 nA     2.02 nA     2.71 nA     0.73
MNX      ss_0c    91.2 pA     96.7 pA     131 pA      0.70
MNX      ff_70c   43.9 nA     40.7 nA     54.5 nA     0.80
MPX      tt       54.8 nA     48.4 nA     51.6 nA     1.06
MPX      ss_0c    4.29 nA     3.77 nA     3.81 nA     1.13
MPX      ff_70c   636 nA      614 nA      663 nA      0.96
MHX      tt       2.21 pA     2.42 pA     2.58 pA     0.86
MHX      ss_0c    58.5 fA     61.6 fA     138 fA      0.42
MHX      ff_70c   111 pA      123 pA      110 pA      1.01
MLX      tt       194 pA      263 pA      238 pA      0.81
MLX      ss_0c    7.46 pA     10.9 pA     9.73 pA     0.77
MLX      ff_70c   5.38 nA     6.12 nA     5.77 nA     0.93
=======  =======  ==========  ==========  ==========  =====

MNX reads 0.70 to 0.80 of ngspice because neither form holds drain-induced barrier lowering. The table's current at L = 1 um grows 1.27 times from VDS = 0.1 V to 0.3 V, and the fit reads it at 10 mV. The one miss is MHX at ss, 0 C, a `proof:` row in signoff/pending. Its gate sits 0.3 V above its drain in the off state. The operating point of that bench in ngspice gives 57.4 fA of channel current (ids), 79.9 fA of gate-to-drain tunnelling (igd) and 0.66 fA of drain junction current (idb). The continuous form is 1.02 times the channel current alone, and the miss is the tunnelling current, which no channel form holds. At tt the same tunnelling is 0.39 pA of the 2.58 pA.

The threshold of equation (1), fitted at each finger width, lies within 1% of ngspice for every switch and state. The continuous form places the slowest corner of every switch at ss, 0 C and the leakiest at ff, 70 C, as ngspice does.

One point of the continuous on resistance is worked below from the parameters that the proof prints for the NMOS at ss, 0 C, L = 1 um and 5 um fingers (VT0 = 0.2985 V, gamma = 0.2349 V^0.5, phiS = 1.0240 V, offset +14.72 mV, n0 = 1.1872, mu Cox = 5.1217e-4 A/V²). The bias is that of MNX in its on state (VGS = 0.3 V, VSB = -0.24 V, W = 10 um). The steps are listed below.

==========================  ===============================================  ============
quantity                    worked from                                      value
==========================  ===============================================  ============
UT                          k 273.15 K / q                                   23.538 mV
VTH of (1)                  0.2985 + 0.2349 (sqrt(0.784) - sqrt(1.024))      0.26879 V
VTH of the form             0.26879 V + 14.72 mV                             0.28351 V
n                           1 + 0.1872 sqrt(1.024 / 0.784)                   1.21394
x                           (0.3 - 0.28351) / (2 x 1.21394 x 23.538 mV)      0.2886
IS                          2 x 1.21394 x 5.1217e-4 x 10 x UT²               6.890 uA
ln(1 + e^x), e^x/(1 + e^x)  e^x = 1.33455                                    0.84782, 0.57165
1/RON, small signal         6.890 uA / 23.538 mV x 0.84782 x 0.57165         141.86 uS
RON, small signal                                                            7.049 kOhm
xr                          x - 10 mV / (2 x 23.538 mV)                      0.07618
ID at VDS = 10 mV           6.890 uA x (0.84782² - ln²(1 + e^xr))            1.2610 uA
RON at VDS = 10 mV          10 mV / 1.2610 uA                                7.930 kOhm
==========================  ===============================================  ============

The proof prints 7.92 kOhm from the unrounded parameters, and ngspice reads 7.28 kOhm (1.09). Equation (3), which applies at this bias, gives 2.96 kOhm.

10. MOS capacitors
------------------

The pump's flying capacitors are MOS capacitors with MIM drawn over them, and the sizing tool takes their charge from a capacitor table. Each table holds one construction at one corner, swept in ngspice with one 10 um finger at L = 1, 2, 5 and 10 um and over the voltage across the plates from 0 V to 1.2 V in 10 mV steps. Capacitance and gate current are stored per um2 of drawn gate area (W times L). The three constructions are listed below.

=========  ==============  ====================================  ==========================
name       higher plate    lower plate                           voltage
=========  ==============  ====================================  ==========================
nmos       gate            source, drain and bulk                V(gate) - V(tied)
pmos       source, drain   gate                                  V(tied) - V(gate)
           and n-well
nmos_bulk  gate            source and drain, bulk 0.3 V below    V(gate) - V(source, drain)
=========  ==============  ====================================  ==========================

The capacitance is the PSP operating-point cgg plus the overlap capacitances cgsol and cgdol, that is dQgate/dVgate with the other terminals held. At tt, 0.3 V and L = 2 um an AC run (2026-12-22) gave 184.06 fF for the nmos construction against 184.06 fF from the sum, and 90.08 fF for the pmos one against 90.03 fF (a test repeats this on the committed slice). The gate current is PSP's ige, which is positive from the higher plate to the lower in both constructions. An ammeter in series with each gate checks that sense in every sweep wherever the current exceeds 10 pA. Below about 1 pA the ammeter current is not converged at ngspice's default tolerances, so ige is the value kept.

The capacitance per um2 at L = 10 um is given in the table below, against one cap_cmim unit of 72.5 um by 72.5 um and one of 10 um by 10 um at the same corner (`make tables`, 2026-12-22). The cap_cmim figures come from an ngspice AC run at 1 MHz with the kit's capacitor section of each corner (cap_wcs at ss_0c, cap_bcs at ff_70c, cap_typ at tt), and they agree with the model equation (1.5 fF/um2 scaled by the corner plus 40 aF/um of edge) within 0.1%.

=============================  =========  =========  =========
construction, voltage          ss_0c      tt         ff_70c
=============================  =========  =========  =========
nmos, 0 V                      1.53 fF    1.60 fF    2.06 fF
nmos, 0.26 V                   7.33 fF    8.84 fF    9.94 fF
nmos, 0.3 V                    8.62 fF    9.65 fF    10.46 fF
nmos, 0.6 V                    11.38 fF   11.78 fF   12.17 fF
pmos, 0 V                      2.32 fF    2.36 fF    2.44 fF
pmos, 0.26 V                   2.21 fF    3.00 fF    6.22 fF
pmos, 0.3 V                    2.44 fF    4.38 fF    7.92 fF
pmos, 0.6 V                    11.00 fF   11.51 fF   11.94 fF
nmos_bulk, 0 V                 1.36 fF    1.39 fF    1.57 fF
nmos_bulk, 0.26 V              5.66 fF    7.84 fF    9.39 fF
nmos_bulk, 0.3 V               7.56 fF    9.02 fF    10.09 fF
nmos_bulk, 0.6 V               11.32 fF   11.73 fF   12.12 fF
cap_cmim, 72.5 um by 72.5 um   1.652 fF   1.502 fF   1.352 fF
cap_cmim, 10 um by 10 um       1.666 fF   1.516 fF   1.366 fF
=============================  =========  =========  =========

The length matters most near 0 V and at the pump's low voltages. At 0 V the overlap and fringe charge of the gate edges is spread over less area at short L, so L = 1 um holds 2.52 fF/um2 (nmos, ss_0c) against 1.53 fF/um2 at 10 um. At 0.26 V to 0.3 V the NMOS constructions hold more at long L, because the long channel has the lower threshold (section 2 of the plan, fact 1): nmos_bulk at 0.3 V and ss_0c holds 4.88 fF/um2 at 1 um, 5.83 fF/um2 at 2 um and 7.56 fF/um2 at 10 um. The pmos construction, still in depletion at 0.3 V, holds more at short L (3.15 fF/um2 at 1 um against 2.44 fF/um2 at 10 um, ss_0c). At 0.6 V the length changes every construction by less than 3%. The pmos construction at ss_0c has its least capacitance, 2.17 fF/um2 at L = 10 um, near 0.22 V.

The gate current per um2 at L = 10 um is listed below.

=========================  ===========  ==========  ==========
construction, voltage      ss_0c        tt          ff_70c
=========================  ===========  ==========  ==========
nmos, 0.3 V                0.077 pA     0.49 pA     3.6 pA
nmos, 0.6 V                2.0 pA       9.9 pA      56 pA
pmos, 0.3 V                0.0093 pA    0.094 pA    0.95 pA
pmos, 0.6 V                1.3 pA       4.5 pA      17 pA
nmos_bulk, 0.3 V           0.058 pA     0.42 pA     3.2 pA
nmos_bulk, 0.6 V           1.9 pA       9.6 pA      54 pA
=========================  ===========  ==========  ==========

At short L the current per um2 is higher at low voltage, because the tunnelling at the gate edges scales with the width: the pmos construction at 0.3 V and L = 2 um leaks 0.031 pA/um2 at ss_0c and 1.5 pA/um2 at ff_70c.

10.1 Hand check
~~~~~~~~~~~~~~~

`coldstart capacitor --check` runs after the sweep in `make tables` and fails the step when a figure misses by more than 10%. It simulates one capacitor of W = 10 um and L = 5 um at ss_0c with the tied plate at 0 V. The gate steps in 5 ns from 0.26 V to 0.3 V across the plates (from -0.26 V to -0.3 V for the pmos construction, whose gate is the lower plate), and the current of the gate source is integrated over 1 us. The gate current's DC part is left in, since it is about 4 fA and adds some 4 zC against 15 fC. The integral at 0.5 us must lie within 1% of that at 1 us. A second device in the same deck, held at 0.6 V, gives the gate current from its source at the operating point. The table's figures are charge(0.26 V, 0.3 V, 5 um) and the gate current per um2 at 0.6 V, both times the drawn area of 50 um2. The run of 2026-12-22 gave the figures below.

============  =======================  ==========  ==========  =====
construction  figure                   ngspice     table       ratio
============  =======================  ==========  ==========  =====
nmos          charge, 0.26 V to 0.3 V  15.002 fC   14.979 fC   1.002
nmos          gate current at 0.6 V    104.25 pA   104.25 pA   1.000
pmos          charge, 0.26 V to 0.3 V  4.763 fC    4.760 fC    1.001
pmos          gate current at 0.6 V    65.06 pA    65.06 pA    1.000
============  =======================  ==========  ==========  =====

The two constructions differ by 3.1 times in charge, so a swapped plate fails the check, and a table per um of width would be 5 times off.

10.2 Against the plan
~~~~~~~~~~~~~~~~~~~~~

The plan's second device table (section 2) gives capacitances read at L = 2 um and gate currents at W = L = 10 um. At L = 2 um this sweep gives the plan's capacitances within 6%, and at L = 10 um its gate currents within 7%. At L = 10 um four capacitances differ from the plan by more than 20%:

- nmos at 0 V, ss_0c: 1.53 fF/um2 against 1.97 fF/um2 (-22%).
- nmos at 0 V, tt: 1.60 fF/um2 against 2.02 fF/um2 (-21%).
- nmos at 0.26 V, ss_0c: 7.33 fF/um2 against 5.29 fF/um2 (+39%).
- nmos_bulk at 0.3 V, ss_0c: 7.56 fF/um2 against 5.53 fF/um2 (+37%).

Two statements of the plan depend on L. At L = 10 um and ss_0c the NMOS constructions hold less than cap_cmim at 0 V (1.53 fF/um2 and 1.36 fF/um2 against 1.65 fF/um2), so a MOS capacitor holds more than MIM at 0 V only as pmos, or as nmos at L = 2 um or less. The bulk held 0.3 V below costs 12% of the capacitance at 0.3 V, ss_0c and L = 10 um (8.62 to 7.56 fF/um2) and 22% at L = 2 um, against the quarter that the plan gives.

The figures of this section were made by `make tables` on 2026-12-22 (`coldstart capacitor`, `coldstart capacitor --check` and `coldstart capacitor --mim`). The nine sweep runs wrote 10.8 kB a table and took 0.8 s on 8 cores (four runs at once) and 0.9 s to 1.2 s under `taskset -c 0,1`. The hand check took 0.7 s and the cap_cmim runs 0.35 s on two cores.

11. The bulk-biased pump cp_dbb
-------------------------------

cp_dbb is the two-stage dynamic bulk-biased pump of the reference paper (260 mV start-up charge pump and oscillator applying dynamic bulk-biasing, section 2) at schematic level, with an input switch, an output switch and an EN steering of its own (section 12). The pump input switch passes VIN to VD0, stage 1 pumps VD0 to VD1 and stage 2 VD1 to VD2, and the output switch passes VD2 to VOUT. Both stages come from one stage description (coldstart/schematic/pump.py), of which cp_stage1 is a third instance with its own sizes file, so its layout and its sign-off are unchanged. The stage-1 PMOS switches are gated by the clocks and the stage-2 ones are cross-coupled. The DSCC of each bulk net switches between the stage's low and high rail. The auxiliary stage pumps VD2 to VD3, which feeds only wells through the NWell selector. The selector is three two-input cells of cross-gated PMOS, VD2 with VOUT, that output with VD3, and the result with VIN, so that VIN reaches NWB through one device at cold start. That last pair is 20 um wide against 100 um for the others (section 11.5). The gates of both supply switches are GSW, which the EN steering drives to VNEG while EN is high and to NWB while EN is low. The input switch's n-well is NWI, on VIN while EN is high and on NWB while EN is low (section 12.1).

The ports are VIN, VOUT, CLK, CLKB, EN, VNEG, NWC and VSS. NWC is the capacitor well net of section 14.2, which the driver benches feed from clk_drv and the benches with bench clocks tie to VIN. The schematic labels every inner net, among them VD0 to VD3, NWB, GSW, NWI and the bulk nets BX1, BY1, BX2 and BY2.

11.1 Devices
~~~~~~~~~~~~

`coldstart size designs/startup.toml` writes build/startup.sized.json and `coldstart generate` writes xschem/cp_dbb.sch, its symbol and the three pump decks from it. The devices of the run of 2026-12-23 are listed below. Sizes marked "design file" are taken as given with their reasons, and the tool sizes the rest.

=======================  ======  ====================  =====================================  ===========
device                   model   nets (D G S B)        W / L (um), fingers                    from
=======================  ======  ====================  =====================================  ===========
MIN input switch         pmos    VD0 GSW VIN NWI       20 / 0.5, 2                            sized
MCR, CR reservoir        nmos    VSS VD0 VSS VSS       14 x 140 / 10, 14; 4 cmim of 70 um     sized
MNX1, MNY1               nmos    X1 Y1 VD0 BX1         90 / 1, 9                              sized
MPX1, MPY1               pmos    X1 CLKB VD1 BX1       10 / 0.5, 1                            sized
MHX1, MHY1 (DSCC)        pmos    BX1 X1 VD1 NWB        20 / 0.5, 2                            design file
MLX1, MLY1 (DSCC)        nmos    BX1 X1 VD0 VSS        4 / 1, 1                               design file
MCX1, MCY1 flying        nmos    CLK X1 CLK CLK        12 x 200 / 10, 20; 5 cmim of 69.3 um   sized
CBX1, CBY1               cmim    BX1 to VD0            36.5 by 36.5 um                        design file
MNX2, MNY2               nmos    X2 Y2 VD1 BX2         140 / 1, 14                            sized
MPX2, MPY2               pmos    X2 Y2 VD2 BX2         8200 / 0.5, 820                        sized
MHX2, MHY2 (DSCC)        pmos    BX2 X2 VD2 NWB        40 / 0.5, 4                            design file
MLX2, MLY2 (DSCC)        nmos    BX2 X2 VD1 VD0        4 / 1, 1                               design file
MCX2, MCY2 flying        nmos    CLK X2 CLK CLK        10 x 200 / 10, 20; 4 cmim of 70.7 um   sized
CBX2, CBY2               cmim    BX2 to VD1            70 by 70 um                            design file
MNX3, MNY3 (auxiliary)   nmos    X3 Y3 VD2 VD0         4 / 1, 1                               design file
MPX3, MPY3 (auxiliary)   pmos    X3 Y3 VD3 VD3         10 / 0.5, 1                            design file
CX3, CY3 (auxiliary)     cmim    X3 to CLK             52 by 52 um                            design file
MOUT output switch       pmos    VOUT GSW VD2 NWB      20 / 0.5, 2                            sized
MSA, MSB selector (4)    pmos    cross-gated pairs     100 / 0.5, 10                          design file
MSC selector (2)         pmos    VIN against NSB       20 / 0.5, 2                            design file
steering (8)             both    EN to GSW, NWI        section 12.1                           design file
=======================  ======  ====================  =====================================  ===========

Every NMOS whose bulk is not VSS has its own isolbox with its NWell on NWB, and the flying capacitors of both stages have isolboxes whose p-well is their clock and whose NWell is NWC (VIN until the drivers of section 14 were added). The schematic leaves the isolboxes out, and `coldstart generate` also writes build/netlist/cp_dbb_isolbox.spice, which holds them as the kit's three-terminal device with outlines estimated from the device fingers.

11.2 Sizing
~~~~~~~~~~~

The tool works at ss_0c and 60 kHz for drive and at ff_70c for leakage, with clocks of 90% of VIN, the least swing that the osc_swing row allows (review R6.2). The 2 uA load moves 16.7 pC per half period. Each flying node moves that charge, its bulk net's swing and the gate capacitance of the switches on it, and the capacitor table gives the voltage that the node's MOS capacitor falls to over the half period (R4.2). VD1 and VD2 are solved together with the switch drops and the VD0 reservoir. The switches are sized for a knee frequency of twice the clock, with RON read from the continuous form as VDS / ID at 10 mV. A switch gated by a flying node is read at the mean of its drive at the start of its transfer (VIN) and at its end (the stage gain), and the NMOS switches are read with their bulk on their source. The sized file of the run of 2026-12-23 predicts the figures below at ss_0c and 2 uA.

========================================  ==========
figure                                    value
========================================  ==========
VD0, VD1, VD2                             0.293 V, 0.480 V, 0.659 V
VOUT, mean and at the end of a delivery   0.658 V, 0.637 V
VOUT with main switches at a quarter      0.506 V
knee over the clock, stage 1 and 2        2.22, 2.05
stage-1 capacitor, V from and to          0.296 V to 0.210 V, 17.6 pC
stage-2 capacitor, V from and to          0.479 V to 0.369 V, 26.6 pC
input switch off at ff_70c                2.6 nA
flying gate current at ff_70c             1.68 uA (four nodes)
========================================  ==========

The prediction is made at 90% clock swing, and the load2u bench gives 623.3 mV at ss_0c with that swing against the predicted 658 mV (0.95), and 708.7 mV with the full swing. The quarter-width prediction (506 mV) is not clearly below 500 mV, and the pump with quarter-width switches collapses under the 2 uA sink all the same (section 13.6).

11.3 Capacitors and area
~~~~~~~~~~~~~~~~~~~~~~~~

Both stages take the nmos construction at L = 10 um with cmim units over all of their gate area. Between its phase voltages (0.2 V to 0.3 V, capacitor table of `make tables`, 2026-12-22) the stage-1 node holds 4.4 to 8.6 fF/um2 of MOS capacitance at ss_0c and the stage-2 node (0.39 V to 0.5 V) 10.2 to 11.0 fF/um2, while the pmos construction holds 6.3 to 9.8 fF/um2 over the stage-2 swing and less than 2.5 fF/um2 below 0.3 V. The pmos construction leaks a third as much at ff_70c, but with it stage 2 started behind stage 1 at cold start (section 11.5), so the design file leaves it out. The four flying nodes leak 1.68 uA of gate current at ff_70c, within the design file's 2 uA, where the pump holds 775 mV at 2 uA.

The flying nodes take 88,000 um2 of gate area and the reservoir 19,600 um2, 0.108 mm2 together against the 0.15 mm2 of the area row (a stretch row for the whole block, which also holds the oscillator). The cell's cmim units take 125,469 um2 (sized file of 2026-12-23) of the 174,800 um2 that rule MIM.gR allows for the chip.

11.4 Benches
~~~~~~~~~~~~

The three benches share one description (coldstart/benches/pump.py). The clocks are bench sources of VIN swing at the corner's target frequency (60 kHz at ss_0c, 200 kHz at tt and 700 kHz at ff_70c), picked at run time from the simulation temperature, with edges of one eighth of the period and the first edge one period after t = 0. VIN and EN step from 0 V in 1 us with every node at 0 V. VNEG steps from 0 V to -0.2 V at 50 us, an allowance for its own pump, which the VNEG pump of the plan's section 4.5 must meet once it is built. pump_load2u and pump_rl100 start on 500 kOhm, like pump_rl500, and step to their own load halfway to the settled window, because a 2 uA sink from 0 V drove VOUT below VSS. Settled figures are means over the last 20 periods, and the drift is the difference of their two halves. PCE counts the power of the clock sources as input power, since the drivers draw it from VIN in the block. fwd_mv and nw_margin_mv are taken over every source, drain, well and isolbox junction of the cell from t = 0. pump_rl500 also prints nwb_ready_periods, the time after the VIN step at which NWB first reaches 97% of VIN, in clock periods, so that the first clock edge is at 1. The decks take a parameter swing, the clock swing over VIN, which the row pump_vout_swing90 sets to 0.9.

The figures of `signoff run signoff/startup.toml` of 2026-12-23 on the schematic, with the EN steering of section 12.1, are listed below.

========  =======  ===========  =========  ==========  ============  ============  =========  ============
bench     corner   t_cross_us   vce_pct    vout_mv     pce_pct       drift_pct     fwd_mv     nw_margin_mv
========  =======  ===========  =========  ==========  ============  ============  =========  ============
rl500     tt       63.2         87.3       785.3                     0.0           326.4      0.0
rl500     ss_0c    127.0        83.1       747.8                     0.0001        309.4      0.0
rl500     ff_70c   39.9         86.4       777.2                     0.0           309.4      0.0
load2u    tt                               780.0                     0.0           326.4      0.0
load2u    ss_0c                            708.6                     0.006         309.4      0.0
load2u    ff_70c                           775.0                     0.0           309.4      0.0
rl100     tt                               702.5       79.7          0.0           326.4      0.0
rl100     ss_0c                            253.7       32.7          0.0007        309.4      0.0
rl100     ff_70c                           746.1       53.8          0.0           309.4      0.0
========  =======  ===========  =========  ==========  ============  ============  =========  ============

With 90% clock swing (pump_vout_swing90) load2u gives 737.2 mV, 623.1 mV and 731.3 mV at tt, ss_0c and ff_70c, and nwb_ready_periods is 0.28, 0.41 and 0.70. With the latch of the first steering the forward bias was 313.6 mV, 298.0 mV and 302.6 mV and the cold start at tt took 65.6 us.

Every project row is met at every corner. The largest forward bias comes from the first clock edges after cold start, when VD0 has not yet come up behind the unboosted input switch, and is the same in all three benches. The NWell margin is 0 mV because the stage-1 capacitors' isolboxes have their p-well on the clock, whose top equals VIN. Into 100 kOhm at ss_0c the pump settles at 253.7 mV, since it cannot carry the 5 uA that 500 mV would need there, and no row asks it to.

`make crosscheck` runs pump_rl500 again on build/netlist/cp_dbb_isolbox.spice, where the isolbox junctions load NWB and VIN (R4.3). With the isolboxes t_cross_us was 65.5, 127.0 and 40.4, vce_pct 87.2, 83.1 and 86.4, fwd_mv 322.3, 306.8 and 305.9 and nw_margin_mv 0 at tt, ss_0c and ff_70c. NWB was slower: nwb_ready_periods was 0.83, 2.82 and 0.80, so at ss_0c NWB reached 97% of VIN at about 47 us, almost three periods after the first edge. The NWells of the switch isolboxes load NWB, which the schematic leaves out. No p-well rose over NWB in that time, and the miss stands in signoff/pending.

11.5 Attempts
~~~~~~~~~~~~~

The sizing reached the sizes of section 11.1 in the steps below (2026-12-22, the last two 2026-12-23). The first three were run through the three benches with `signoff sim --schematic` at every corner, and the next three through rl500 and load2u with a hand deck of the same conditions at ss_0c, tt and ff_70c. Hand-made prototypes run the same way before them set the design file's fixed sizes. There, 10 um selector PMOS left NWB 0.2 V under VD3 for 240 us at ss_0c on the isolbox netlist, 0.4 pF auxiliary capacitors gave VD3 about 7 nA to charge the NWB wells, and a 1600 um stage-2 PMOS coupled its bulk net up over NWB until that net had 7.4 pF to VD1.

=========================================================  ==========================================================
step                                                       result at the worst corner
=========================================================  ==========================================================
knee at VGS = VIN, pmos stage 2, first-cut fixed sizes     load2u collapsed at ss_0c (VOUT -1714 mV), fwd 357 mV, margin -55 mV
the same with the prototypes' fixed sizes                  load2u collapsed at ss_0c (-1186 mV), fwd 375 mV at tt, margin -87 mV
mean drive, switch gates counted, reservoir share 0.6      load2u 173 mV at ss_0c, fwd 352 mV at tt, margin -21 mV
NMOS read without forward bulk bias (hand deck)            load2u 518 mV at ss_0c, fwd 352 mV at tt
f C target 10 uA/V, reservoir share 0.8 (hand deck)        load2u 675 mV, fwd 317 mV; margin -17 mV at ss_0c (VD1 over NWB)
nmos construction in stage 2 (hand deck)                   margin -32 mV at ss_0c, VD1 over NWB while stage 2 starts
DSCC and auxiliary p-wells on VD0                          every row met; load2u 664 mV at ss_0c, but 99 mV with 90% clock swing (review R6.2)
sizing at 90% clock swing (hand deck, then signoff)        load2u 623 mV at 90% swing and ss_0c; NWB at 1.07 periods at ss_0c
selector VIN pair of 20 um (100, 300 and 600 um tried)     NWB at 0.41 periods at ss_0c; every row met (section 11.4)
=========================================================  ==========================================================

The first step read each switch at its drive at the start of its transfer. At 2 uA and ss_0c a flying-node-gated switch ends its transfer with only the stage gain of drive (about 0.2 V), where its RON is 13 to 93 times higher, and at ss_0c the high-side DSCC PMOS, whose drive is the same gain, left the bulk nets near the low rail, so the NMOS had no forward bias. Reading both did not alone keep stage 2 from collapsing, since the wide stage-2 PMOS loads each stage-2 node with about 11 pF of gate. The f C target was raised from the plan's 8 uA/V to 10 uA/V, which the MIM budget allows. While stage 2 starts, VD1 stands up to 32 mV over NWB, whose selector does not take VD1, so the two kinds of p-well on VD1 (the stage-2 DSCC NMOS and the auxiliary NMOS) moved to VD0, which never rises over VIN. The review of the pump (design review, section 6) then showed the 2 uA row collapsing with a clock of 90% of VIN, which the osc_swing row allows, so the sizing now takes that swing, and the stage-2 PMOS grew from 1,840 um to 8,200 um. The selector's VIN pair is gated by NSB, which its own overlap capacitance lifts with VIN, so a wider pair is slower: NWB reached 97% of VIN at ss_0c after 1.07 periods with 100 um, 1.63 with 300 um and 2.13 with 600 um, and after 0.75 with 40 um and 0.41 with 20 um (schematic).

11.6 Cost
~~~~~~~~~

A pump bench costs 1.00 ms to 1.23 ms a time point on the schematic netlist (122 device instances, `coldstart timing` on the runs of `signoff run`, 2026-12-23), and 1.10 ms to 1.13 ms on the isolbox netlist. The runs are 60, 80 and 100 clock periods long at ss_0c, tt and ff_70c (section 15.1). The README gives each bench's time points and CI's wall time.

12. The pump with EN low
------------------------

While EN is low the pump is cut from VIN by the input switch and from VOUT by the output switch, both with their gates on NWB, and the input switch's n-well NWI is on NWB too. The clocks are parked at 0 V, VNEG is back at 0 V, and the pump's nodes share their charge and then decay towards the parked clocks. When EN rises the switch gates return to VNEG, NWI returns to VIN and the clocks resume. The EN steering that does this, the two benches that hold it and the attempt at a forward-biased n-well are described below.

12.1 EN steering
~~~~~~~~~~~~~~~~

The steering of section 11 was a cross-coupled latch on NWB. Its PMOS had up to 1 V of drive against NMOS with the 0.3 V of EN, so when EN fell the latch pulled NWB down through itself to 0.235 V at tt within 2 us, under the stage-2 bulk nets and VD2 (design review R6.1). The present steering has no latch. Each device that conducts against another is ratioed at the corner where it must win, and the table below lists them (designs/startup.toml, section steering).

========  ======  ==========================  ===========  =========================================
device    model   nets (D G S B)              W / L (um)   role
========  ======  ==========================  ===========  =========================================
MEP       pmos    ENB EN VIN VIN              2 / 0.5      ENB to VIN while EN is low
MEN       nmos    ENB EN VSS VSS              0.5 / 5      ENB to VSS while EN is high
MKP       pmos    ENH ENB NWB NWB             0.15 / 15    ENH to NWB while EN is high
MKN       nmos    ENH ENB VSS VSS             1 / 1        ENH to VSS while EN is low
MGP       pmos    GSW ENH NWB NWB             0.15 / 5     switch gates to NWB while EN is low
MGN       nmos    GSW EN VNEG VNEG            0.5 / 20     switch gates to VNEG while EN is high
MW1       pmos    NWI GSW VIN NWB             0.15 / 15    input switch n-well to VIN
MW2       pmos    NWI ENH NWB NWB             0.15 / 15    input switch n-well to NWB
========  ======  ==========================  ===========  =========================================

MGN is the only NMOS on VNEG and sits in an isolbox whose p-well is VNEG. GSW is pulled down by EN itself, so at cold start MGN holds GSW at VNEG as soon as EN rises, although ENH at ss_0c follows NWB only through the leakage of MKP. When EN falls, MKN pulls ENH down against MKP (196 nA against 65 nA at ss_0c with NWB at 1.05 V, single-device points of 2026-12-23), and MGP then lifts GSW from VNEG to NWB within about a microsecond. When EN rises with NWB near 0.5 V, MGN wins against MGP (29 nA against 15 nA at ss_0c) and MKP, now at full NWB drive, turns MGP off. MW1 and MW2 are both weak, because they conduct together for a moment at each EN edge.

MGN at L = 2 um leaked 2 nA at ff_70c from NWB into VNEG while EN was low, and 1.2 nA at L = 5 um. That was the selector output's only load of note (1.23 nA of the 1.25 nA that NWB carried in an operating point at ff_70c with the pump nodes at 0.32 V, 2026-12-23), and through the selector's dead band it held NWB 20 mV under its highest input in the EN step. At L = 20 um it leaks 0.48 nA.

Two orders are assumed by the benches and are requirements on the cells that are not built yet:

1. The drivers park the clocks only once GSW stands at NWB, which the bench models by parking them one clock period after EN falls. With the clocks parked as EN fell, the output switch was still on when the stage-2 PMOS switches opened, VOUT shared its charge with the stage-2 flying nodes, and pump_enstep gave vout_hold_pct of 83.0 %, 90.2 % and 84.7 % at tt, ss_0c and ff_70c, with nw_margin_mv -126 mV at tt at the restart (hand runs of the bench, and the review's run at ss_0c, 2026-12-23). A fixed delay is not enough: with EN falling in 3 us at ff_70c GSW reached NWB after the clocks had parked, and hold fell to 86.5 % (design review R8.1), so the drivers must take the order from the pump. This stands as build:clk_drv:park_order.
2. VNEG returns to 0 V within 20 us of EN falling. With VNEG held at -0.2 V for 50 us, MGN with 0.2 V of drive won against MGP once NWB had decayed to about 0.4 V, GSW fell back to VNEG for about 20 us and VOUT and VIN took charge from each other: vout_hold_pct 94.8 % and nw_margin_mv -44 mV at tt, 88.9 % at ff_70c, while ss_0c held. With 10 us and 20 us every figure stayed as in section 12.3 (hand runs, 2026-12-23). This stands as build:vneg_pump:discharge_time.

12.2 Standby operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pump_standby takes the DC operating points of cp_dbb with EN, both clocks and VNEG at 0 V and no resistive load, first with VOUT free on 168 pF (and 1 TOhm to 0 V, which defines the point at ss_0c and carries under 0.1 pA), then with VOUT held at 0.75 V. An operating point from scratch did not converge at ss_0c with the default solver, and on the isolbox netlist not with the KLU solver either, so each point is the end of a ramp in 10 mV steps of a DC sweep (VIN from 0 V, then VOUT from 0 V), with the KLU solver. ngspice's transient fallback is switched off, because it returns the state after a fixed 10 us, which is no operating point (one such state at ss_0c gave negative currents from both VIN and the hold source). The ramp gave the same figures as a direct operating point wherever both converged (6.789 nA against 6.791 nA at ff_70c).

The table below gives the figures of `signoff run signoff/startup.toml` of 2026-12-23 on the schematic. iin_na is the VIN current with VOUT free, iin_hold_na the VIN current with VOUT held and irev_na the current into VOUT at that point.

=======  ========  ===========  ========  ========  ============
corner   iin_na    iin_hold_na  irev_na   fwd_mv    nw_margin_mv
=======  ========  ===========  ========  ========  ============
tt       0.227     -0.033       9.53      8.1       248.2
ss_0c    0.011     -0.005       2.05      7.9       248.6
ff_70c   6.79      -1.34        55.3      7.3       241.1
=======  ========  ===========  ========  ========  ============

At ff_70c with VOUT free, the input switch draws 2.53 nA, the selector's VIN cell 3.02 nA and the EN inverter 1.22 nA (device currents of the same point, 2026-12-23). The sizing gives the input switch's off current at ff_70c as 2.61 nA, against 2.53 nA here. The VIN cell feeds NWB and, through its cross-gated device, the lower selector nets, whose inputs sit near 60 mV. With VOUT held at 0.75 V the selector passes VOUT to NWB, and 1.34 nA of the current into VOUT returns to VIN through the VIN cell, which no row holds.

12.3 EN step
~~~~~~~~~~~~

pump_enstep runs the cold start of pump_rl500 for its own length, then EN falls a quarter period later, with CLK high and CLKB low, and stays low for 200 us, a whole number of clock periods at every corner. VNEG returns to 0 V with EN and steps back to -0.2 V 50 us after EN rises, as in the cold-start benches. The clocks park at 0 V one period after EN falls (section 12.1) and resume as EN rises, so that both the park and the restart are clock edges of their own sense. vout_hold_pct is VOUT at the end of the window over its decay through 500 kOhm and 168 pF alone from the same start (84 us). iin_off_na is the mean VIN current over the last 100 us of the window, and restart_periods counts the clock periods after EN rises until VOUT stands 10 mV over its value then. fwd_mv and nw_margin_mv are taken from the EN fall to the end of the run. The table below gives the figures of `signoff run signoff/startup.toml` of 2026-12-23 on the schematic.

=======  ==============  ==============  ==========  ===============  ========  ============
corner   VOUT at EN off  VOUT at EN on   hold (%)    iin_off_na       restart   fwd_mv, margin
=======  ==============  ==============  ==========  ===============  ========  ============
tt       791.8 mV        74.1 mV         101.3       0.021            0.34      323.9, 0
ss_0c    756.9 mV        71.8 mV         102.6       0.010            0.17      323.8, 0
ff_70c   783.9 mV        78.1 mV         107.8       0.72             0.75      312.5, -34.5
=======  ==============  ==============  ==========  ===============  ========  ============

VOUT holds more than its load-only decay because VD2 stays above VOUT through the window and the off output switch leaks into VOUT. The VIN current over the last 100 us is positive at every corner, but earlier in the window, while the pump's shared level stands over VIN, the input switch returns charge into VIN, because GSW stands a few millivolts under NWB and NWB a few millivolts under that level. The bench prints that charge as qin_return_pc: 0.0018 pC, 0.0044 pC and 0.127 pC at tt, ss_0c and ff_70c (`signoff sim` of 2026-12-23). No row holds it, and it stands as build:R8.2:vin_charge_return. The pump restarts within a period because VOUT has decayed to about 75 mV, which the first edges pass at once, before VNEG has built up again.

The NWell margin misses at ff_70c. While EN is low the pump's nodes share their charge at one level, 0.32 V after 100 us and 0.29 V at the end, and NWB, the selector's output, stands up to 17 mV under that level, because a selector cell whose inputs are equal drives its output only by leakage (design review R6.4). One microsecond after EN rises, the first clock edges lift VD2 and the stage-2 bulk net BX2 to about 0.6 V from that shared level, and NWB, which the selector drives only with the small difference of two inputs rising together, follows 35 mV under BX2. At tt and ss_0c the shared level decays more slowly relative to the clock and the margin holds at 0 mV. The miss stands in signoff/pending with the attempts below.

12.4 Attempts
~~~~~~~~~~~~~

The steering reached section 12.1 in the steps below, each run through pump_enstep as a hand deck at the three corners (2026-12-23). The last row changed the selector and was not kept.

==============================================================  ==============================================================
step                                                            result at the worst corner
==============================================================  ==============================================================
latch of section 11, clocks parked as EN falls                  NWB pulled to 0.235 V at tt; fwd 416 mV at ss_0c, margin -354 mV
                                                                at tt, hold 87.5 % at ff_70c
no latch, MEP 0.5 / 2, MGP 0.15 / 5, MGN 0.5 / 2, parked at EN  hold 78.7 % at tt (ENB took 3 us to rise), margin -87 mV at tt
MEP 2 / 0.5, clocks parked one period after EN falls            hold 101 % to 109 %, fwd 323 mV; margin -51 mV at ff_70c, and
                                                                -9 mV during the window, where GSW under NWB let VD0 follow VIN
MGP 0.5 / 2 and MGN 0.5 / 5                                     margin -73 mV at ff_70c; parked at EN, hold 83.8 % at tt
MGN 0.5 / 20 (kept)                                             margin -34.5 mV at ff_70c, -17 mV during the window
the VIN cell's NSB-to-NWB PMOS 100 um wide, not kept            margin -58 mV at ff_70c; NWB ready after 1.05 periods at ss_0c,
                                                                over the pump_nwb_ready row
VD0 to VSS while EN is low (4 / 1 NMOS on ENB), not kept        margin 0 mV at ff_70c on both netlists, but the stage-1 nodes
                                                                kept their charge behind the cross-coupled NMOS, and at the
                                                                restart X1 stood 500 mV over its bulk net at tt
VD0, VD1 and VD2 to VSS (1 / 1 um each), not kept               fwd 332 mV, margin 0 mV on both netlists, every restart a cold
                                                                start; hold 90.6 % at ff_70c, because selector cell A then
                                                                passes VOUT into the discharged VD2
==============================================================  ==============================================================

The last two rows show a way past the margin miss: a pump parked at 0 V restarts as it starts cold, with NWB at VIN ahead of every node. It needs a selector cell that does not leak VOUT into VD2 while VD2 is held low, and that part is left to the work on the selector (design review R6.4).

12.5 Forward-biased n-well of the input switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input switch's n-well may stand 0.3 V under VIN while EN is high, once VNEG has built up and VD0 is back at VIN, which lowers the switch's threshold. `coldstart size` sizes the switch both ways from the same drop and ripple at ss_0c: 20 um with its n-well on VIN and 10 um with it 0.3 V under VIN (sized file of 2026-12-23, input_switch_forward). The sizing reads RON at 3.49 kOhm and 3.81 kOhm, against 3.77 kOhm and 4.09 kOhm in a single-device ngspice point at the same bias (gate at -0.2 V, 10 mV across, ss_0c), which the test on the built tables repeats. The forward bias would halve the switch's off current at ff_70c, about 1.3 nA of the standby current.

The attempt replaced MW1 with an NMOS from NWI to VSS gated by ENH, so that NWI went to 0 V whenever EN was high, with the 10 um switch. The cold start held (fwd_mv 324 mV, 307 mV and 313 mV at tt, ss_0c and ff_70c), but 1.7 us after EN rose in pump_enstep the stage-1 DSCC dumps lifted VD0 to 354 mV at tt, 4 mV over the row, as design review R5.1 foresaw for a restart (hand runs, 2026-12-23). That order needs a VNEG-level detector and a comparator of VD0 against VIN in the 0.3 V domain, larger than the 10 um that it saves. The n-well stays on VIN while EN is high, and the sized file keeps the 10 um figure for comparison.

12.6 Isolbox netlist
~~~~~~~~~~~~~~~~~~~~

`make crosscheck` runs pump_standby and pump_enstep again on build/netlist/cp_dbb_isolbox.spice, with every isolbox as the kit's device. The table below gives the figures with the isolbox junctions.

=======  ========  ========  ============  =========  ===========  =======  ========  ============
corner   iin_na    irev_na   standby       hold (%)   iin_off_na   restart  fwd_mv    nw_margin_mv
                             margin (mV)                                    (enstep)  (enstep)
=======  ========  ========  ============  =========  ===========  =======  ========  ============
tt       0.264     9.59      246.2         101.3      0.040        0.33     320.9     0
ss_0c    0.046     2.10      221.2         102.4      0.023        0.17     321.9     0
ff_70c   7.06      55.4      241.0         108.1      1.01         0.56     310.4     -202.2
=======  ========  ========  ============  =========  ===========  =======  ========  ============

Every figure stays within its row but the NWell margin of the EN step at ff_70c, which the junctions take from -34.5 mV to -202.2 mV. The NWells of the switch isolboxes put several picofarads on NWB, so at the restart NWB stood at 0.37 V to 0.43 V for about 1 us while VD2 and BX2 rose to 0.6 V. The standby margin at ss_0c falls from 248.6 mV to 221.2 mV, because NWB carries the junctions' leakage.

12.7 Cost
~~~~~~~~~

pump_enstep runs 92, 140 and 260 clock periods at ss_0c, tt and ff_70c: the cold start of pump_rl500, the 200 us window and 20 periods after EN rises (section 15.1). At its earlier lengths of 92, 180 and 360 periods it took 20,520 to 77,247 time points. In the run of .ci/run of 2026-12-23 on eight cores, which the review's runs shared, it cost 1.23 ms to 1.31 ms a point on the schematic netlist (26 s to 95 s a run), and 1.83 ms to 2.37 ms a point on the isolbox netlist in `make crosscheck`, where nine runs shared the cores (51 s to 148 s a run). In the run of .ci/run of 2026-12-23 held to two cores with taskset, it cost 1.06 ms to 1.18 ms a point on the schematic netlist (22 s to 91 s a run). pump_standby takes two ramps of 31 and 76 DC points and ran in 0.9 s at ff_70c.

13. Proof of the pump
---------------------

`coldstart proof --pump` sets the figures that `coldstart size` predicts for cp_dbb beside ngspice benches of the same devices and conditions. Every prediction is read from the sized file, which also holds the bias of each bench, so the proof adds no model of its own. A ratio (prediction over ngspice) beyond 1.5 either way is a miss, and so is a worst corner that the sizing places elsewhere than ngspice: the greatest on resistance, the greatest off share and the least VCE. Each miss stands as a `proof:` row in signoff/pending, and a test fails when the rows and the misses of the last run differ. The figures in this section come from `coldstart size designs/startup.toml`, `coldstart proof --pump` and `make knee` (2026-12-23).

The benches are listed below.

================  ============================================================================
figure            bench
================  ============================================================================
ron               single device at its on bias of the 2 uA point, VDS = 10 mV, RON = VDS / ID
off_share         DSCC device at its on and at its off bias, ID off over ID on
charge            one flying node's MOS capacitors and cmim units, stepped between its phase voltages
vce               pump_rl500 on build/netlist/cp_dbb.spice, settled VOUT over 3 VIN
vout              pump_load2u at ss_0c on cp_dbb with the main-stage switches at a quarter width
knee              one stage with its rails held, bench clocks swept (section 13.5)
================  ============================================================================

13.1 Switches
~~~~~~~~~~~~~

The sizing reads each switch at the bias of its conducting phase at the 2 uA point of its corner, with clocks of 90% of VIN (section 11.2). The on resistance of every sized switch is listed below.

================  ==========  ==========  ==========  ==========  ==========  ==========
switch            tt          tt          ss_0c       ss_0c       ff_70c      ff_70c
                  predicted   ngspice     predicted   ngspice     predicted   ngspice
================  ==========  ==========  ==========  ==========  ==========  ==========
MNX1              807 Ohm     816 Ohm     7.71 kOhm   7.62 kOhm   336 Ohm     381 Ohm
MPX1              2.18 kOhm   2.45 kOhm   5.92 kOhm   6.19 kOhm   1.66 kOhm   1.86 kOhm
MNX2              809 Ohm     795 Ohm     7.81 kOhm   7.91 kOhm   274 Ohm     302 Ohm
MPX2              292 Ohm     258 Ohm     7.55 kOhm   7.83 kOhm   35.1 Ohm    29.5 Ohm
MIN input         1.95 kOhm   2.26 kOhm   3.49 kOhm   3.77 kOhm   1.28 kOhm   1.55 kOhm
MOUT output       423 Ohm     579 Ohm     573 Ohm     772 Ohm     389 Ohm     549 Ohm
================  ==========  ==========  ==========  ==========  ==========  ==========

Every ratio lies between 0.71 and 1.19, and the sizing places the slowest corner of every switch at ss_0c, as ngspice does. The output switch reads lowest (0.71 to 0.74), with its n-well VIN above its source, at the edge of the VSB span over which the continuous form is fitted (section 9). One point is also read from the gm/ID table, a second simulation of the same device: MNX1 at tt in a test on the built tables, within 5%.

13.2 DSCC off share
~~~~~~~~~~~~~~~~~~~

Each DSCC device is read at the rails and flying-node voltages of the 2 uA point. The PMOS is on with its gate at the node's charge-phase low and off at its delivery high, and the NMOS the other way round. Both have the whole stage gain across them, the bulk net at the rail that the other device drives. The PMOS n-well is on NWB, taken as VD2 + VIN. The share of the off current in the on current is listed below.

==========  ==========  ==========  ==========  ==========  ==========  ==========
device      tt          tt          ss_0c       ss_0c       ff_70c      ff_70c
            predicted   ngspice     predicted   ngspice     predicted   ngspice
==========  ==========  ==========  ==========  ==========  ==========  ==========
MHX1        3.87e-4     6.80e-4     1.44e-3     6.79e-3     8.26e-4     9.79e-4
MLX1        4.38e-4     4.60e-4     1.27e-3     1.47e-3     1.63e-3     1.69e-3
MHX2        1.74e-3     2.04e-3     3.64e-3     5.60e-3     3.19e-3     3.20e-3
MLX2        1.60e-3     1.73e-3     3.18e-3     3.65e-3     4.13e-3     4.04e-3
==========  ==========  ==========  ==========  ==========  ==========  ==========

Every share stays below 0.7%, so the DSCC device that is off passes less than 0.7% of the current of the one that is on. The DSCC PMOS misses three times (MHX1 at tt, 0.57, and at ss_0c, 0.21, and MHX2 at ss_0c, 0.65). Its on current, with about 0.2 V across it, is read 1.30 to 1.39 times high at every corner, a drop far above the 10 mV at which the form is fitted. Its off current is a few picoamperes, of which the continuous form holds the channel alone. At ss_0c MHX1 passes 0.353 pA where the form gives 0.104 pA, and with its gate raised to 1.2 V, where the channel is far off, MHX1 at tt still passes 10.2 pA, so gate and junction leakage is of the order of the whole off current (single-device runs of the proof's decks, 2026-12-23). The sizing and ngspice both place the leakiest corner of the PMOS at ss_0c, where the on current falls most, and of the NMOS at ff_70c.

13.3 Flying capacitors
~~~~~~~~~~~~~~~~~~~~~~

The sizing takes the charge that each flying node moves per half period from the capacitor table, between the node's voltage over its clock at the end of its charge phase and at the end of its delivery. The bench holds one node's MOS capacitor instances and cmim units with the clock plate at 0 V, steps the node between the same two voltages in 10 ns, and integrates the source current over 60 ns, less the gate current read at both ends. The charge per half period is listed below.

========  ==========  ==========  ==========  ==========  ==========  ==========
node      tt          tt          ss_0c       ss_0c       ff_70c      ff_70c
          predicted   ngspice     predicted   ngspice     predicted   ngspice
========  ==========  ==========  ==========  ==========  ==========  ==========
stage 1   6.51 pC     6.49 pC     17.59 pC    17.55 pC    3.42 pC     3.41 pC
stage 2   17.96 pC    17.91 pC    26.58 pC    26.50 pC    15.40 pC    15.36 pC
========  ==========  ==========  ==========  ==========  ==========  ==========

The table gives each node's charge within 0.4%, so the sizing of the capacitors from their charge between their phase voltages (design review R4.2) holds at every corner.

13.4 VCE at 500 kOhm
~~~~~~~~~~~~~~~~~~~~

The sizing solves the operating point again with a 500 kOhm load, whose current follows the point's own VOUT, and with clocks of the whole of VIN, as pump_rl500 runs them. VCE is equation (4), VOUT / (3 VIN). The bench is pump_rl500 on the schematic netlist.

=======  ==========  ==========  ======
corner   predicted   ngspice     ratio
=======  ==========  ==========  ======
tt       89.95 %     87.25 %     1.03
ss_0c    83.55 %     83.09 %     1.01
ff_70c   91.08 %     86.36 %     1.05
=======  ==========  ==========  ======

Both place the least VCE at ss_0c.

13.5 Knee frequency
~~~~~~~~~~~~~~~~~~~

The knee frequency of a stage is the clock frequency where the slow-clock line IOUT = 2 f C dV meets the fast-clock plateau IOUT = dV / (2 RON), so f = 1 / (4 RON C). The sized file predicts it for each stage and corner from the slower of the stage's two switches at the 2 uA biases and the node's greatest capacitance over its swing, with the output switch counted in series with the stage-2 PMOS. The measurement takes the same definition. Each main stage of cp_dbb is written from the stage description as its own subcircuit, stage 2 with the output switch, its gate at VNEG = -0.2 V, and the isolboxes left out as in the schematic. The bench holds the rails at their share of VOUT = 2 VIN (VD0 = VIN, VD1 = 1.5 VIN and VOUT = 2 VIN, with VIN = 300 mV) and NWB at 3 VIN, the unloaded VD3 of the auxiliary stage, and runs the clocks of the pump benches for 200 periods. IOUT is the mean current into the high rail over the last 20 periods, and a point whose two halves of that window differ by over 0.1% of its mean is refused.

The reader fits a line with an offset to the four lowest points, since the offset holds the stage's leakage, which lies on both asymptotes. Every point must lie within 1% of the line's current at its top point, and the slope must be positive. The plateau is the current at the highest frequency, and the three highest points must agree within 5%. The knee is (plateau - offset) / slope, and it must lie between the line's points and the plateau's. A sweep that does not show both asymptotes is undecided, which counts as a miss.

`make knee` sweeps 10 kHz to 10 MHz at 12 points a decade at each corner, 222 runs and 9.5 million time points in 488 s on eight cores (2026-12-23). Its results are listed below.

=======  =======  ==========  ========  =========  ========  ==========  =====
stage    corner   predicted   slope     offset     plateau   measured    ratio
=======  =======  ==========  ========  =========  ========  ==========  =====
1        tt       430.7 kHz   62.48 pC  -0.364 uA  35.24 uA  569.8 kHz   0.76
2        tt       1180.7 kHz  67.41 pC  -0.357 uA  79.36 uA  1182.5 kHz  1.00
1        ss_0c    133.1 kHz   44.82 pC  -0.035 uA  20.64 uA  461.2 kHz   0.29
2        ss_0c    123.2 kHz   56.78 pC  0.021 uA   27.41 uA  482.4 kHz   0.26
1        ff_70c   534.3 kHz   \-        \-         \-        undecided   \-
2        ff_70c   2204.5 kHz  \-        \-         \-        undecided   \-
=======  =======  ==========  ========  =========  ========  ==========  =====

At ss_0c the sizing places the knee 3.5 to 3.9 times too low, so the stages hold a knee of 7.7 and 8.0 times the 60 kHz clock where the sizing asks for twice. The stage-1 slope of 44.82 pC is 149 pF of node capacitance over the bench's swing, against the 244 pF that the sizing takes, and the plateau of 20.64 uA is 3.6 kOhm of switch resistance, against the 7.7 kOhm of MNX1 at the 2 uA biases. The bench runs its clocks at the whole of VIN and holds the stage-1 rails at 300 mV and 450 mV, where the sizing's point lies at 90% clock swing with VD1 at 480 mV, so part of the gap is the bench's own operating point. At ff_70c the current at the lowest points flows back out of the high rail, -1.41 uA to -0.96 uA in stage 1 and -2.58 uA to -2.61 uA in stage 2 from 10 kHz to 17.8 kHz. The stage-1 points do not lie on one line and the stage-2 ones fall with the frequency, so neither sweep shows a slow-clock line. With the line read from 46 kHz up, stage 1 would read 647 kHz (0.83) and stage 2 1323 kHz (1.67), a hand reading of the same points that the proof does not take. The six misses stand as rows in signoff/pending, among them the lowest-knee corner of both stages, which stays undecided while ff_70c is.

The full sweep runs outside CI, and its points are committed under tests/cases/knee/full with a digest of the stage cell and the bench. A test reads them against the sized file and signoff/pending, and fails when the digest no longer matches, so a change of the sizing needs `make knee` again. `make test` runs the short form at tt, ten points from 1/16 to 16 times the predicted knee, 20 runs in 55 s on eight cores. It gave 554.7 kHz for stage 1 (0.78) and 1392.3 kHz for stage 2 (0.85) on 2026-12-23. The stage-2 figure lies 18% above the full sweep's, because its line is read between 74 kHz and 209 kHz, where the slope is 59 pC against the 67 pC of the full sweep's lowest points.

13.6 Quarter-width switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing predicts VOUT at ss_0c and 2 uA with the four main-stage switches at a quarter of their width, each with four times the on resistance at the biases of the full-width pump. The proof writes the same cell with those widths, each switch keeping its finger count, and runs pump_load2u on it at ss_0c with clocks of the whole of VIN and of 90% of VIN. A prediction is clearly below the 500 mV of the 2 uA row when it lies at 450 mV or less.

==============  ==========  ==========  ===============
clock swing     predicted   ngspice     ngspice drift
==============  ==========  ==========  ===============
100% of VIN     686.2 mV    -273.2 mV   225 %
90% of VIN      506.3 mV    -2408 mV    41.6 %
==============  ==========  ==========  ===============

Neither prediction is clearly below 500 mV, and both miss by far, so four rows stand in signoff/pending. The pump with quarter-width switches does start. Into 500 kOhm alone at ss_0c it gave 728.2 mV (VCE 80.9%) and crossed 500 mV after 218.7 us (hand run of pump_rl500 on the proof's netlist, 2026-12-23). Under the 2 uA sink it collapses. VOUT reached about 0.60 V before the load step, then stage 2 stopped pumping, with VD2 at 0.17 V under VD1 at 0.51 V, and the ideal sink drew VOUT to -0.9 V by 1 ms (run of the fault's deck with its nodes written out, 2026-12-23). The model scales the on resistance at fixed biases and so misses this runaway, in which the switches gated by the flying nodes lose drive as the stage gains fall. The planted fault of section 13.7 is caught for that reason, not because the sizing foresaw it.

13.7 Planted faults
~~~~~~~~~~~~~~~~~~~

Two faults of the pump are [[fault]] entries of the startup configuration, each a patch applied by signoff to a copy of the project. cp_dbb has no layout yet, so each aims at the schematic item of its row. They are listed below with the figures of `signoff run signoff/startup.toml --only faults` (2026-12-23, 235 s on eight cores, and 259 s once aimed at the schematic items, with the same verdicts).

=====================  ===================================================  ==========  ====================================  ====================================
fault                  patch                                                row         fault (ss_0c, tt, ff_70c)             clean (ss_0c, tt, ff_70c)
=====================  ===================================================  ==========  ====================================  ====================================
quarter_switch_width   main-stage switch widths at a quarter in the sized   pump_vout   -273.2 mV, 808.1 mV, 795.4 mV         708.6 mV, 780.0 mV, 775.0 mV
                       file, finger counts kept
swapped_dscc_phases    DSCC gates of each branch on the other branch's      pump_vce    83.19 %, 87.10 %, 86.26 %             83.09 %, 87.25 %, 86.36 %
                       flying node, both stages
=====================  ===================================================  ==========  ====================================  ====================================

The quarter-width fault fails its row at ss_0c. The swapped phases are not caught and stand as startup:faults:swapped_dscc_phases. With the phases swapped each conducting main switch has its bulk net on its own source rail in place of the opposite rail, so it loses its forward body bias but takes no reverse bias, and the pump becomes a zero-body-effect pump. Into 500 kOhm that loss costs almost no VCE, and pump_load2u at ss_0c on the swapped netlist gave 711.1 mV against 708.6 mV clean (hand run, 2026-12-23). The reason lies in the clean pump. Over the last period of pump_rl500 (hand runs of its decks with the bulk nets measured, 2026-12-23) BX1 swung from 275 mV to 309 mV at ss_0c, from 287 mV to 320 mV at tt and from 289 mV to 365 mV at ff_70c, with VD0 near 295 mV and VD1 at 521 mV to 548 mV, so the stage-1 bulk nets stay near the low rail in both phases. BX2 swung from 509 mV to 608 mV at ss_0c between VD1 at 521 mV and VD2 at 749 mV. The DSCC PMOS passes 52 pA at ss_0c, 6.9 nA at tt and 170 nA at ff_70c at its on bias (section 13.2), and lifting the 2 pF cmim unit of a stage-1 bulk net alone by 0.2 V at those currents takes 7.7 ms, 58 us and 2.4 us, against half periods of 8.3 us, 2.5 us and 0.71 us. The forward body bias that the DSCC should give the conducting NMOS is therefore not there, and the sizing does not count on it (section 11.2). This stands as build:dscc:bulk_swing. The fault raised fwd_mv of pump_rl500 to 335.2 mV, 342.7 mV and 318.8 mV at ss_0c, tt and ff_70c, still under the 350 mV row. The design is not weakened so that the fault is caught.

13.8 Cost
~~~~~~~~~

The pump proof runs 42 single-device points, 6 capacitor steps, pump_rl500 at three corners and pump_load2u twice at ss_0c. `coldstart proof --pump --jobs 5` took 55 s of wall time on eight cores that two other sweeps shared, most of it in pump_rl500 at ff_70c and pump_load2u. The short knee sweep took 55 s on eight jobs, and the two faults in `signoff run --only faults` 235 s on eight cores (2026-12-23). `make test` runs the pump proof and the short knee sweep in the step `make proof`, and signoff runs the faults in its whole run.

14. The clock drivers clk_drv
-----------------------------

clk_drv turns the logic-level phases PHI and PHIB of VIN swing, as the ring's buffers will give them, into the pump clocks CLK and CLKB. It holds the driver supply switch, the capacitor well feed and its hold, the EN logic, the two phase chains with their last stages, and the clamps. `coldstart size designs/startup.toml` sizes the supply switch, the last stages and the pre-drivers from the pump's own edge current, and `coldstart generate` writes xschem/clk_drv.sch, its symbol, build/netlist/clk_drv_isolbox.spice and the four driver benches. The figures of this section come from the sized file and `signoff run signoff/startup.toml` of 2026-12-23, and from hand runs of the generated decks on the same netlists where the text says so.

14.1 Cell
~~~~~~~~~

The ports are VIN, PHI, PHIB, EN, VNEG, CLK, CLKB, NWC and VSS. NWC is a port beyond the listed ports of the drivers' issue: the capacitor well net is fed and sensed in clk_drv, so that the hold sees the net it waits for, and the pump's own benches with bench clocks tie it to VIN as before. The driver rail VDRV and every inner net are labelled. The devices are listed below (sized file of 2026-12-23).

=======================  ======  ==========================  ===============================  ===========
device                   model   nets (D G S B)              W / L (um), fingers              from
=======================  ======  ==========================  ===============================  ===========
MDS supply switch        pmos    VDRV GDS VIN ENB            83.88 / 0.5, 9                   sized
MUA, MUB pull-up         pmos    CLK GA VDRV VDRV            60.2 / 0.5, 7                    sized
MDA, MDB pull-down       nmos    CLK GA VSS VSS              60.97 / 0.5, 7                   sized
MPAP, MPBP pre-driver    pmos    GA PA2 VIN VIN              2.48 / 0.5, 1                    sized
MPAN, MPBN pre-driver    nmos    GA PA2 VNL VNEG, two        0.15 / 0.5, 1 each               sized
MEP, MEN EN inverter     both    ENB EN, MEN two             2 / 0.5; 0.15 / 2                design file
MGP, MGN switch gate     both    GDS EN VIN or VNEG          4 / 0.5; 0.15 / 2, two           design file
MFC well feed            pmos    NWC VSS VIN VIN             400 / 0.5, 40                    design file
MHP, MHN well sense      both    RDYB NWC                    2 / 0.5; 0.5 / 2                 design file
MIP, MIN, MJP, MJN       both    ENI, ENIB                   2 / 0.5; 1 / 0.5; 2; 0.15 / 2    design file
MS?P, MS?N sense         both    S? from the other clock     4 / 0.5, two; 1 / 1, two         design file
MN? NAND                 both    N? from phase and sense     2 / 0.5; 0.5 / 1, two            design file
ML? level shift          both    H? from N?, VIN to VNEG     4 / 0.5; 0.15 / 2                design file
MB?, MC? buffers         both    P?1, P?2, VIN to VNEG       0.5, 0.15 / 1 two; 1, 0.5        design file
MFN footer               nmos    VNL ENI VNEG VNEG, two      0.5 / 0.5                        design file
MKA, MKB clamps          nmos    CLK ENIB VSS VSS            4 / 0.5                          design file
CST start plate          cmim    VIN to ENIB                 10 by 10 um                      design file
=======================  ======  ==========================  ===============================  ===========

The supply switch's gate GDS is an inverter of EN between VIN and VNEG, and its n-well is ENB, which is 0 V while EN is high, 0.3 V under its source, and VIN while EN is low. Each phase is a NAND of its phase input and a sense of the other clock, a level shift from the VIN domain to VIN and VNEG, two boosted buffers and the pre-driver, which drives both devices of the last stage from one gate node, so that no clock line floats at any edge. Every NMOS whose source is VNEG sits in an isolbox whose p-well is VNEG and whose NWell is VIN. The NMOS that hold VIN while EN is low are two in series, and the first buffers and the pre-drivers pull down through the footer, which ENI turns on.

14.2 Capacitor well net and hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flying capacitors' isolbox NWells are on NWC (R7.1). MFC feeds NWC from VIN, and the well sense, a high-threshold inverter, keeps RDYB high until NWC stands near VIN. ENI is EN and not RDYB. While ENI is low both senses are low, so both NANDs keep their last stages pulling down, the footer keeps the pull-ups off whatever the logic does, and the clamps hold both clocks at 0 V. The start plate lifts ENIB with VIN, so that the clamps are on while the logic on a 0.3 V supply settles. On the schematic netlist, which holds no isolbox, NWC follows VIN within about 1.5 us at ss_0c. On the isolbox netlist NWC carries about 0.2 nF of junction, and in a hand run of the first drivers there (2026-12-23) it reached VIN about 40 us after the VIN step at ss_0c. In a hand run without the start plate and with clamps of 1 um by 1 um, the feed lifted both clocks to 133 mV at 2.4 us at ss_0c, because the clamps' gate had not yet risen. `make crosscheck` runs drv_rl500 and drv_load2u on the isolbox netlists (section 14.5).

14.3 Sizing
~~~~~~~~~~~

The size verb runs cp_dbb with bench clocks of one-eighth-period edges and the 2 uA point at each corner on its isolbox netlist (build/size/edge), and reads the CLK source's peak current, its charge during one rising edge and its charge drawn over one period. The runs of 2026-12-23 gave the figures below. At ss_0c they match the 55 uA, 36 pC and 56 pC of the review run of design review R7 (section 8).

=======  ========  ===========  ===========
corner   peak      edge charge  cycle charge
=======  ========  ===========  ===========
ss_0c    55.5 uA   36.28 pC     56.21 pC
tt       118.4 uA  30.13 pC     44.55 pC
ff_70c   311.4 uA  30.61 pC     43.86 pC
=======  ========  ===========  ===========

Each last-stage device moves the edge charge in one eighth of the period at its mid-swing current from the gm/ID table (pull-up: 0.5 V of gate drive, pull-down: VIN). The widest width over the corners is taken. The pull-up is set by ff_70c, because with the width for ss_0c (24.5 um) the clocks at ff_70c reached only 83% of VIN (swing_pct 83.0, signoff sim of 2026-12-23). The pull-down is set by ss_0c. The supply switch passes the ss_0c peak with 30 mV of drop, gate on VNEG and n-well 0.3 V under VIN, at 0.662 uA/um. The pre-driver moves both last-stage gates (0.22 pF) over VIN - VNEG in a quarter of the edge, and its PMOS also lifts them by VIN within half a period with only VIN of drive, as before VNEG has built up. The EN-low current at the leakiest corner is the sum of every device that holds VIN while EN is low, with the supply switch and the pull-ups counted as the less leaky of the two, since they are in series through the floating rail. Over the 20 nA share of the standby row (designs/startup.toml, drivers.share), the verb refuses with one line.

One prediction is set beside a hand calculation. The rising edge at ss_0c is the edge charge over the pull-up's current: 36.28 pC / (0.712 uA/um x 60.2 um) = 0.847 us, which the sized file gives as rise_ss_0c_us = 0.847. The predictions are set beside the benches at ss_0c below (signoff run of 2026-12-23).

==========================  ============  ====================================
figure                      predicted     bench
==========================  ============  ====================================
slowest edge                2.08 us       2.04 us (drv_load2u edge_us)
clock high level            98.2% of VIN  99.5% (drv_load2u swing_pct)
supply switch drop          29.9 mV       11.3 mV (drv_load2u drop_mv, window)
EN-low current at ff_70c    19.0 nA       17.1 nA (drv_standby iin_na)
==========================  ============  ====================================

The bench's drop is read over the settled window, where the edge current is shared with the charge that VDRV's own capacitance holds, and the prediction takes the whole peak through the switch.

14.4 Benches
~~~~~~~~~~~~

drv_rl500, drv_load2u and drv_rl100 take the load, length and settled window of pump_rl500, pump_load2u and pump_rl100 from the same description (coldstart/benches/drivers.py). PHI and PHIB are bench sources of VIN swing at the corner's target frequency with edges of 1% of the period, the first edge one period after t = 0. EN and VNEG are as in the pump benches. Each bench prints the pump benches' figures and swing_pct (the least per-period maximum of CLK and CLKB over the window, as a share of VIN), overlap_pct (the time that both stand over VIN / 2, a share of the period, good to a time step at each crossing), edge_us (the slowest 10% to 90% edge, each period's maximum as 100%), clk_low_mv and clk_high_mv (each clock's largest excursion below 0 V and over VIN from t = 0) and drop_mv (the largest drop across the supply switch over the window). nw_pump_mv is the NWell margin without the capacitor wells over the clocks and nw_clock_mv that term alone (R6.5); the pump benches print both too. PCE counts the power of VIN, PHI, PHIB and VNEG as input. The largest time step is a thousandth of the period with a truncation tolerance of 1, because with the pump benches' two hundredth ngspice stopped at ss_0c and tt, and drv_rl100 did so at ss_0c with a thousandth alone (hand runs). Section 15.2 gives the cause and the attempts. drv_standby is the DC point of both cells with EN, PHI, PHIB and VNEG at 0 V, ramped as pump_standby is, and prints the drivers' VIN current (iin_na) apart from the pump's.

14.5 Results
~~~~~~~~~~~~

The figures of `signoff run signoff/startup.toml` of 2026-12-23 on the schematics are listed below.

==============  ===========  ===========  ===========
figure          tt           ss_0c        ff_70c
==============  ===========  ===========  ===========
t_cross_us      68.6         144.8        54.8
vce_pct         79.6         80.4         75.1
vout_mv 2 uA    714.1        668.9        670.9
pce_pct         61.0         24.7         28.7
fwd_mv          315.1        396.7        306.5
nw_margin_mv    -12.9        -19.8        -11.5
swing_pct       98.8         99.5         92.0
overlap_pct     0            0            0
drop_mv                      11.3
iin_na standby  0.56         0.041        17.05
==============  ===========  ===========  ===========

fwd_mv, nw_margin_mv and drift are the same in the three benches, since they come from the cold start. swing_pct and overlap_pct are those of drv_load2u, and the other two benches give 91.3% to 99.8% and 0. Every row is met but fwd_mv at ss_0c and nw_margin_mv at every corner. The clocks never overlap, because each phase waits until the other clock has fallen through its sense threshold. `make crosscheck` ran drv_rl500 and drv_load2u again on the isolbox netlists (2026-12-23). Its runs on signoff's netlist, which the crosscheck no longer makes, gave signoff's 42 figures. With the junctions t_cross_us was 146.3 us, vce_pct 70.95% and vout_mv 624.8 mV at their worst corners, fwd_mv 384.6 mV and nw_margin_mv -17.9 mV at ss_0c, and swing_pct 87.5% at ff_70c, under its row. The pull-up is sized from the edge run on the isolbox netlist with bench clocks, which supplied the capacitor junctions' charge themselves, and the miss stands as test:isolbox:drv_rl500_swing and drv_load2u_swing.

14.6 The cold start and the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With bench clocks the pump starts pumping at the first edge, one period after VIN steps, and VNEG comes at 51 us. With the drivers nothing pumps until VNEG: an unboosted pull-up with VIN of gate drive passes about 3.3 nA/um at ss_0c (single-device points of sg13_lv_pmos, L = 0.5 um), so 60 um lift the clock lines' hundreds of picofarads by a few millivolts in a period. At 51 us the drivers and the pump's input switch are boosted together. VD0 rises to VIN while VD1 is still near 50 mV and NWB near VIN, and the first full edges pull VD1 further down and NWB under VD0. At ss_0c the stage-2 DSCC NMOS p-well on VD0 stood 396.7 mV over VD1 at 59.8 us, and NWB 19.8 mV under VD0. The attempts are listed below (hand runs of the generated drv_rl500 deck at ss_0c, 2026-12-23, and the signoff run for the last).

==============================================================  ==========  ============
attempt                                                         fwd_mv      nw_margin_mv
==============================================================  ==========  ============
last stage sized at ss_0c, pre-driver PMOS 0.19 um               393.4       -72.6
pre-driver PMOS 4 um                                             396.2       -18.8
pull-down 22 um, 30 um (pre-driver 0.19 um and 4 um)             398.1       -66.9, -18.9
5 pF cmim from NWB to VIN                                        396.5       -22.2
stage-2 DSCC NMOS p-well on VSS                                  397.1       drivers stalled
last stage at each corner's need, pre-driver by the unboosted    396.7       -19.8
rule (adopted)
switch gates at 0 V until 150 us, then VNEG (probe)              329.9       -2.2
==============================================================  ==========  ============

The edge speed does not help: the pull-down from 22 um to 150 um left fwd_mv between 393 mV and 399 mV, so the remedy of design review R7.2 does not hold here. The probe in the last row held cp_dbb's GSW at 0 V, the unboosted level, until 150 us, 100 us and 80 us at ss_0c, tt and ff_70c: fwd_mv was 329.9, 315.3 and 306.1, nw_pump_mv 0.007, 0.002 and -2.26 mV, and t_cross_us 228.7, 113.6 and 56.2. Holding GSW at NWB instead turns the input switch off, and VD0 fell to -79 mV with VOUT at 0 V. The switches should therefore take VNEG only once the pump has run, which is the start-up order that the VNEG pump and its steering must provide (build:drv:boost_order). The remaining clock-top term, 1.7 mV to 2.2 mV, is the clocks' overshoot over VIN (clk_high_mv 1.33 mV at ss_0c). Two hand variants, a 4 um pre-driver PMOS with a 22 um pull-down and the stage-2 DSCC p-well on VSS, stopped switching at ss_0c with 222 mV to 229 mV across the supply switch and both clocks low. The sized cell showed no such stall in any bench, and its cause is not found (build:drv:stall).

14.7 Standby
~~~~~~~~~~~~

With EN low every narrow NMOS that holds VIN leaked about 2.5 nA at ff_70c whatever its length, and drv_standby read 28.4 nA against the 20 nA row. Two in series halved each (18.9 nA), and the footer, behind which the first buffers and the pre-drivers pull down, brought it to 17.05 nA at ff_70c (0.56 nA at tt, 0.041 nA at ss_0c). VDRV floats to about 0.27 V, so the supply switch and the pull-ups share VIN. The pump alone draws 6.79 nA at ff_70c in the same bench.

14.8 Cost
~~~~~~~~~

The driver cell has 62 devices, one of them the start plate, and 16 isolboxes. The edge runs of the size verb take about 50 s on three cores. With the smaller time step a driver bench runs 60, 80 and 100 periods of 1,000 steps at most at ss_0c, tt and ff_70c (section 15). The README gives each bench's time points and CI's wall time.

15. Cost of the benches
-----------------------

CI must end within 60 minutes on two cores, and its budget is 40 minutes until the whole block exists, which leaves room for the VNEG pump, the pump variants and the ring. A clean clone of b7474a0 held to two cores took 86 min 29 s. Most of it went to the driver benches, which ran a thousandth of the period a step, and to `make crosscheck`, which ran every bench a second time on signoff's own netlist. This section gives the bench lengths, the time step of the driver benches and the form of the crosscheck. The README gives the budget table and the run that made it.

15.1 Bench lengths
~~~~~~~~~~~~~~~~~~

A transient bench runs a whole number of clock periods at each corner and reads its settled figures over the last 20 (section 11.4). The lengths were 60, 120 and 200 periods at ss_0c, tt and ff_70c (100 at ss_0c for the 100 kOhm benches). At tt and ff_70c the pump settles long before that. The table below gives the mean VOUT over 20 periods and its drift between their halves, as a function of the period at which that window ends, on the isolbox netlists (generated decks of 2026-12-23 run at full length through the crosscheck's deck handling, hand runs).

==============  =======  ===================  ===================  ===================
bench           corner   window ending at 60  at 80                at 100
==============  =======  ===================  ===================  ===================
pump_rl500      tt       785.2 mV, 0.00%      785.2 mV, 0.00%      785.2 mV, 0.00%
pump_rl500      ff_70c   767.2 mV, 2.52%      777.3 mV, 0.00%      777.2 mV, 0.00%
drv_rl500       tt       698.4 mV, 0.00%      698.4 mV, 0.00%      698.4 mV, 0.00%
drv_rl500       ff_70c   613.5 mV, 9.41%      638.6 mV, 0.01%      638.6 mV, 0.00%
==============  =======  ===================  ===================  ===================

The benches now run 60, 80 and 100 periods at ss_0c, tt and ff_70c, and pump_enstep settles for the same lengths before its EN-low window, so it runs 92, 140 and 260 periods. pump_rl100 and drv_rl100 ran 100 periods at ss_0c. At 60 they gave VOUT within 0.05 mV and pce_pct within 0.012 points of those runs, with a drift of 0.018% and 0.024%, and fwd_mv and nw_margin_mv unchanged. The generated decks of pump_rl500, pump_load2u, pump_rl100, pump_enstep and the three driver benches were run at tt and ff_70c with these lengths on the schematic netlists, and every figure that they print agreed with the runs of `signoff run` at the old lengths to its last printed digit (hand runs of signoff's decks, 2026-12-23). On the isolbox netlists pump_rl500, pump_enstep, drv_rl500 and drv_load2u agreed with their full-length runs of `make crosscheck` (2026-12-23) within 1e-4 of each figure but two of pump_enstep: fwd_mv at tt read 320.77 mV against 320.87 mV and iin_off_na at ff_70c 1.0079 nA against 1.0088 nA. The drift rose to at most 0.0003%. Lengths of 60 and 80 periods at tt and ff_70c were also tried. They left the pump benches unchanged, but the stepped driver benches then change their load during the cold start, and fwd_mv moved by up to 6.5 mV and nw_margin_mv by up to 9.1 mV, so those lengths were not taken. The drift rows hold every settled window at each run.

The size verb's edge run keeps the old lengths. At 100 periods at ff_70c its edge charge read 30.64 pC against 30.61 pC, which moved the pull-up from 60.2 um to 60.27 um, and the sized drivers were kept as they are.

15.2 Time step of the driver benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump benches take a largest time step of a two hundredth of the period and accept 215 to 224 points a period. The driver benches take a thousandth with a truncation tolerance of 1 and accept 1,029 to 1,073 (section 14.4, and `make timing` in the run of .ci/run held to two cores on 5fc95ac, 2026-12-24). With the pump benches' step ngspice stops with "Timestep too small". The node that it names is only the first free node of the deck (VOUT, or ENB in clk_drv when the load lines are moved after the instances), which is where its convergence test looks first. With ngspice's debug flag set, every retry after the first failure reports NaN node voltages.

The cause was found with a probe outside the project: a wrapper of the PSP103 evaluation, loaded into ngspice with LD_PRELOAD, that printed the terminal voltages of every instance at each Newton iteration of the failing time point. The failing points fall where the inner chain of clk_drv switches: the level shift, the two buffers and the pre-driver, whose nodes hold a few femtofarads and slew in nanoseconds, and the stack midpoints MBANX and MPANX, which hold a fraction of a femtofarad. They switch when the sense of the other clock fires, between breakpoints and with the step at its largest. In a copy of the phase-A chain driven by a sine, the first iteration put PA1 at -0.28 V, the next PA2 at 1.02 V and MPANX at 0.43 V, and each later iteration swung the chain further until its nodes stood near 1e12 V, where PSP103 returns NaN. ngspice starts each shorter step from that iterate, so every retry fails. The kit's PSP103 source holds no $limit, so no voltage limiting is applied to its terminals, and it does not read gmin. The same chain driven by a PULSE, whose edges are breakpoints, ran about 116 periods without a stop.

The attempts are listed below. Unless stated, each ran drv_rl500 at ss_0c with the largest step at a two hundredth of the period (hand runs of signoff's decks, 2026-12-23). Perturbed runs move the phase frequency by 3 Hz to 12 Hz, which moves the switching instants against the steps.

===================================================================  ==================================================
attempt                                                              result
===================================================================  ==================================================
trtol 1, reltol 1e-4 and 3e-3, abstol 1e-14 and 1e-10, vntol 1e-7    every run stops, between 58.8 us and 651.9 us; gmin
and 1e-5, chgtol 1e-16 and 1e-12, gmin 1e-15 and 1e-10, rshunt       and itl4 leave the stop where it was
1e12 and 1e10, pivtol, pivrel, itl4 2 to 100
trap, trap with trtol 1, gear with maxord 1, KLU, newtrunc,          every run stops, between 68.4 us and 160.2 us
nodedamping
phase edges of an eighth of the period, a dead time of 12% of the    stops at 312 us (tt 243 us); dead time stops at
period between the phases                                            ss_0c and tt and moves VOUT by 59 mV to 68 mV
                                                                     at ff_70c
cshunt of 1 fF, 5 fF and 20 fF on every node                         1 fF stops; 5 fF stops in drv_rl500 at ss_0c and
                                                                     moves VOUT by 8 mV to 9 mV at tt; 20 fF runs but
                                                                     moves VOUT by 23 mV to 110 mV
5 fF on the four stack midpoints, 5 fF on 19 inner nets of clk_drv   midpoints stop in 6 of 6 perturbed runs, inner nets
                                                                     in 1 of 6
single devices of twice the length in place of the first-buffer      tt and ff_70c run; ss_0c stops on the level shift,
and pre-driver stacks (a change of clk_drv)                          and at a four hundredth 4 of 4 perturbed runs stop
largest step alone, default trtol: a three, four, five, seven and    /300 stops, /400 4 of 4, /500 3 of 4, /700 4 of 4
eight hundredth (drv_rl100, perturbed)                               and /800 2 of 4 perturbed runs stop
a thousandth with trtol 1, today's (drv_rl100, perturbed)            4 of 4 run, 106,957 to 107,003 points
===================================================================  ==================================================

A driver bench at twice the pump benches' points a period cannot be reached with this kit's PSP103 in ngspice 45, because any step that lets the inner chain switch within it can send the Newton iteration to a NaN, and the stop then depends on where the switching instants fall against the steps. The driver benches keep a thousandth of the period with trtol 1, which ran every perturbed run, and the miss stands in signoff/pending with its best figure. A step of an eight hundredth already stopped in half of the perturbed runs, so the benches run with little margin. A change of the drivers' sizes can move a switching instant onto a bad step, and such a stop then fails CI.

15.3 Crosscheck
~~~~~~~~~~~~~~~

`make crosscheck` runs the stage benches on the klayout-pex netlist of cp_stage1, and pump_rl500, pump_standby, pump_enstep, drv_rl500 and drv_load2u on the generator's isolbox netlists, at every corner. It runs no bench on signoff's own netlist. It reads signoff's figures from build/signoff/startup/spec/values.csv and judges each row on both. A row that signoff finds met and that is missed with the junctions fails unless its test:isolbox: row stands in signoff/pending, and a row missed on both is signoff's own item. A values file that lacks a figure that a row needs, gives a row twice or holds an unread value stops the command before any run. Its runs share the cores that the process may use, two under `taskset -c 0,1`, and start in the order of their time steps, longest first, so that no long run starts last.

The crosscheck writes its decks with the project's own corner header, while signoff writes its own, which also loads the high-voltage MOS, HBT and bond-pad libraries and sets a seed. That the two give the same figures is shown once, on committed files: an inverter deck and cell of the project's own, run by `signoff sim` at the three corners, and the four figures that signoff printed (2026-12-23). A test runs the same deck through the crosscheck's deck handling and holds every figure to signoff's within 1e-3 of its value and 0.01 in its unit, and fails on any pair of swapped corners. In that run every figure agreed to its last printed digit.

Every crosscheck bench carries at least one row read on the settled window, so each runs the length of its bench (section 15.1), and a shorter form for the rows decided in the first periods would add runs rather than save them. The rows are listed below by the part of the run that decides them.

============  ========================================  ==============================================
bench         rows read on the settled window           rows decided from the start
============  ========================================  ==============================================
stage         stage_vout                                stage_fwd, stage_nw_margin
stage_step    stage_step_vout                           stage_step_fwd, stage_step_nw_margin,
                                                        stage_step_nwb_ready
pump_rl500    pump_vce, pump_rl500_drift                pump_t_cross, pump_nwb_ready, pump_rl500_fwd,
                                                        pump_rl500_nw_margin
pump_enstep   every row, from the EN step after the     none
              settled cold start
drv_rl500     drv_vce, drv_rl500_drift,                 drv_t_cross, drv_rl500_fwd,
              drv_rl500_swing, drv_rl500_overlap        drv_rl500_nw_margin
drv_load2u    drv_vout, drv_load2u_drift,               drv_load2u_fwd, drv_load2u_nw_margin
              drv_load2u_swing, drv_load2u_overlap,
              drv_load2u_drop
============  ========================================  ==============================================

pump_standby takes DC points and has no length. On the isolbox netlists the shorter lengths of section 15.1 gave the full-length figures within the spread given there, so the crosscheck takes them too.

15.4 Budget
~~~~~~~~~~~

The README's time budget gives each step of `make test` and each bench with its steps a period, its periods at each corner and its cost at the corner where it took longest, from one clean-clone run of .ci/run held to two cores. A test reads the steps a period and the periods at each corner from the generated decks and holds them to that table, so a bench that grows fails until the table grows with it. The test counts steps and periods, not seconds.
