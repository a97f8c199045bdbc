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

The sizes in designs/cp_stage1.toml come from the budget of the plan (section 4.3 of the architecture). Two stages at f C = 8 uA/V give 720 mV into 500 kOhm. At the slowest clock of 60 kHz this needs 133 pF per flying node, built as 16 MIM units of 73.5 um by 73.5 um (8.1 pF each at 1.5 fF/um2, 130 pF per node). The unit stays below the 5,625 um2 limit of rule MIM.g, and 73.5 um rather than 74.5 um keeps the 32 units of the cell inside the total MIM area of rule MIM.gR.

The switches were sized from single-device operating points read in ngspice (W = 10 um, VDS of 0.3 V in magnitude). The NMOS switch (L = 1 um) carries 480 nA/um at ss, 0 C with VGS = 0.3 V, and 1.1 uA/um with 0.3 V of forward bulk bias. In weak inversion the on resistance near VDS = 0 is UT over the saturation current, about 21 kOhm um, so 10 um gives a time constant with 133 pF of 0.3 us against a half period of 8.3 us. The PMOS switch (L = 0.5 um) is gated by a clock at 0 V while its flying node is near 2 VIN, so it sees VGS of -0.5 V to -0.6 V and carries 760 nA/um to 4.7 uA/um at ss, 0 C. Its off state sees VGS = VIN - VD1, which at ff, 70 C leaks 23 nA/um to 240 nA/um back from VD1. A width of 10 um keeps that reversion near 1 uA while the on state stays well inside the half period. The DSCC devices only swing the bulk nets and are 4 um wide.

4. Stage bench and its limit
----------------------------

The stage bench (benches/stage.spice) drives cp_stage1 with clocks of VIN swing at 100 kHz into 250 kOhm and 20 pF, which draws about 2 uA at 500 mV. NWB is held at the higher of VIN and VD1, the least that the selector of the pump can give stage 1. The two-stage pump must keep VOUT at or above 500 mV at 2 uA, so the drop of both stages together is at most 400 mV. Half of it is given to stage 1, so the project row holds VD1 to at least 400 mV.

The table below gives the figures of the bench on the schematic netlist (signoff run of signoff/startup.toml, 2026-12-22).

=======  ========  ========  ============
corner   vout_mv   fwd_mv    nw_margin_mv
=======  ========  ========  ============
tt       542.6     355.9     -2.3
ss_0c    543.5     336.3     -36.0
ff_70c   522.5     358.3     -0.9
=======  ========  ========  ============

VD1 meets its row at every corner. The largest forward bias exceeds 350 mV by up to 8 mV, and the bulk nets rise above NWB by up to 36 mV. Both rows stand in signoff/pending.

The two misses were placed by rerunning the schematic bench by hand in ngspice with every junction printed apart (2026-12-22). The worst forward bias is the drain junction of the NMOS switch (p-well BX over flying node X) just after CLK falls. X drops by the clock swing to about 0.22 V, below VIN, and its NMOS needs more than 0.5 us to recharge 130 pF back to VIN. Meanwhile the DSCC PMOS, whose gate is X, pulls BX up to VD1 within 0.1 us, and VD1 itself jumps up as Y dumps its charge. The peak is 356 mV at the first falling edge (5.2 us at tt) and still 339 mV in the settled part of the run (395.2 us at tt), so the settled circuit leaves only 11 mV of margin. The least NWell margin is BY over NWB at the first rising edge (10 us at ss, 0 C). In the settled part it is still -0.9 mV at tt, -7.8 mV at ss, 0 C and -0.2 mV at ff, 70 C, because the high bulk net follows VD1 through a DSCC PMOS with only about 0.23 V of gate drive and lags VD1 by a few millivolts while VD1 falls between edges.

5. Stage bench from a VIN step
------------------------------

The second stage bench (benches/stage_step.spice) starts with every node at 0 V, steps VIN from 0 V in 1 us and starts the clocks at 10 us. NWB comes from a cross-coupled pair of 10 um by 0.5 um PMOS on VIN and VD1 with their n-well on NWB, a transistor stand-in for the pump's selector, which does not exist yet. The bench covers the cold-start case of the plan's selector finding (R3.2). Its figures on the extracted netlist are listed below (signoff run of signoff/startup.toml, 2026-12-22).

=======  ========  ========  ============  ============
corner   vout_mv   fwd_mv    nw_margin_mv  nwb_ready_us
=======  ========  ========  ============  ============
tt       540.9     355.8     -62.0         0.95
ss_0c    540.6     297.5     -28.9         1.45
ff_70c   520.7     364.0     -25.0         0.66
=======  ========  ========  ============  ============

NWB reaches 97% of VIN well before the first clock edge. The margin is lost at the clock edges, where VD1 jumps by more than 0.1 V in 0.2 us and the bulk net follows it through the DSCC PMOS, whose gate is then at 0.11 V, while the selector PMOS has only VD1 - VIN of gate drive and lags by 62 mV (25.2 us at tt). Both misses stand in signoff/pending.

6. Attempts on the bulk-net rows
--------------------------------

Three changes were tried by hand on the schematic netlist in ngspice at the three corners (2026-12-22, runs not kept). The table below gives the range of each figure over the three corners.

=======================================  ================  =================  =========================================
change                                   fwd_mv            nw_margin_mv       outcome
=======================================  ================  =================  =========================================
DSCC PMOS 16 um or 40 um wide            291 to 360        -1 to -32          forward bias still 358 mV to 360 mV at ff
1 pF from each bulk net to VIN           289 to 323        -27 to 0.6         forward bias met, the heavier bulk net lags VD1
selector PMOS 40 um or 100 um (step)     337 to 364        -34 to -165        NWB needs 20 us to 25 us to reach VIN at ss
=======================================  ================  =================  =========================================

Capacitance on the bulk nets is the one lever that met the forward-bias row (289 mV to 323 mV with 1 pF, 279 mV to 300 mV with 5 pF), at the cost of the margin row. The margin row asks the bulk net never to pass the instantaneous higher of VIN and VD1, which the DSCC PMOS can only follow with a lag. The pump's selector takes VD2, VOUT and VD3 as well, which sit above VD1 once the pump runs, so the margin is to be judged again on cp_dbb with its real selector. Until then both rows of each stage bench stand as unmet with the figures above.

7. Layout and extraction
------------------------

The layout of cp_stage1 is drawn by coldstart/layout/cp_stage1.py in batch KLayout from the same sizes file as the schematic. The devices stand in one row under a channel of Metal3 tracks, one track a net, with the two capacitor arrays above. Each array is a 4 by 4 square of cmim units whose bottom plates share one Metal5 plate on the clock and whose top plates are joined on TopMetal2 to the pump node. Each main NMOS sits in its own isolbox with a ptap1 ring on its bulk net, the PMOS switches each have an n-well on their bulk net, and the two DSCC PMOS share one n-well on NWB. Ports and the inner nets are labelled on the Metal3 tracks in the top cell.

The cell measures 611 um by 342 um (0.209 mm2, of which the 32 MIM units take 0.173 mm2). In `signoff run signoff/startup.toml` (2026-12-22) it passed the kit's DRC, LVS with 40 devices and 6 ports, and extraction with 2.2 pF of wiring capacitance, and the stage bench ran on the extracted netlist at the three corners. Its figures are listed below.

=======  ========  ========  ============
corner   vout_mv   fwd_mv    nw_margin_mv
=======  ========  ========  ============
tt       540.9     355.8     -7.6
ss_0c    540.2     353.4     -36.1
ff_70c   520.7     357.1     -0.8
=======  ========  ========  ============

The extracted figures follow the schematic ones within 8 mV, so the misses of sections 4 and 5 are not caused by the layout.

8. Isolbox junctions after extraction
-------------------------------------

The netlist that signoff simulates for cp_stage1 does not keep the isolbox junctions. signoff extracts the cell with Magic, whose netlist holds the MOS devices, the MIM units and the wiring capacitance but no isolbox device, so neither the p-well to NWell junction (BX and BY to NWB) nor the NWell to substrate junction (NWB to VSS) is simulated. The kit's KLayout LVS (run_lvs.py, deep mode) does extract each isolbox as a three-terminal device (D$1 BX $I10 VSS isolbox, 146.6 um2), but its buried-layer terminal stays a net of its own and is not joined to NWB. klayout-pex 0.6.12 runs its own copy of that deck, which ties the buried layer to the NWell ring, and writes both isolbox devices on BX, NWB and VSS and BY, NWB and VSS with w = 13.1 um and l = 11.19 um, the form of the kit's isolbox subcircuit.

signoff cannot take that netlist. Given as the cell's extracted netlist it is refused because the schematic holds no isolbox (the schematic cannot hold one, since signoff's LVS does not accept an isolbox instance), and a command bench that runs the decks on it is refused because it does not read signoff's netlist. The item stands in signoff/pending as a 'tool:' row, and an own check stands in for it.

The stand-in works as follows. `make extract` runs klayout-pex (2.5D, capacitance only) in a Python 3.12 environment under build/kpex and converts its netlist with `coldstart kpex`. The conversion puts the ports in the cell's order, joins the capacitor-only NWell ring nets to the net they couple to most (NWB, 74% of their capacitance), adds pre_layout=0 to every MOS device, and takes the 32 cap_cmim units back from the schematic netlist, subtracting their model value from the plate capacitance that klayout-pex reports. klayout-pex gives the MIM banks as plain capacitance (130.01 pF against the model's 129.84 pF) because it does not extract cap_cmim. signoff's LVS matches the same 32 units in the layout. With wire resistance (RC mode) klayout-pex did not finish within 50 minutes on the MIM plates, so only capacitance is taken. `make crosscheck` then runs both stage decks at the three corners on signoff's netlist and on the klayout-pex netlist. The runs on signoff's netlist must reproduce signoff's figures within 0.1%, and a row that signoff finds met must not be missed once the junctions are in. In the run of 2026-12-22 the runs on signoff's netlist gave signoff's figures to every printed digit.

The figures with the isolbox junctions are listed below (make crosscheck, 2026-12-22).

==========  =======  ========  ========  ============  ============
bench       corner   vout_mv   fwd_mv    nw_margin_mv  nwb_ready_us
==========  =======  ========  ========  ============  ============
stage       tt       540.8     350.3     -5.4
stage       ss_0c    536.4     323.7     -7.3
stage       ff_70c   520.7     356.9     -0.8
stage_step  tt       540.8     353.9     -64.7         1.04
stage_step  ss_0c    538.5     269.3     -41.4         2.09
stage_step  ff_70c   520.6     364.4     -58.3         0.78
==========  =======  ========  ========  ============  ============

The junctions change the bulk-net figures by tens of millivolts. With them the NWell margin of the stage bench at ss, 0 C is -7.3 mV against -36.2 mV, while on the step bench NWB takes 2.09 us to reach 97% of VIN at ss, 0 C against 1.45 us and the margin at ff, 70 C is -58 mV against -25 mV. The p-well to NWell capacitance that ties the bulk nets to NWB, and the NWell capacitance that loads the selector, fit both changes, but no run separated them. No row changes between met and missed, so the verdicts of signoff stand, although its bulk-net figures are not those of the drawn cell within this spread.
