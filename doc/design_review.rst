.. ============================================================================
..  design_review.rst -- design review table of coldstart
.. ============================================================================

Design review
=============

1. Review of the plan
---------------------

The table below holds the findings of the review of the plan. A finding whose test or run does not exist yet names its row in signoff/pending.

=====  ===================================================================  ========  ===========================================================  ==================================
id     failing case                                                         severity  fix                                                          covered by
=====  ===================================================================  ========  ===========================================================  ==================================
DR1    VSS and VD3 DSCC rails forward-bias junctions by up to 0.7 V          high      DSCC rails from adjacent pump nodes, gated at stage level    rows stage_fwd, stage_nw_margin, stage_step_fwd and stage_step_nw_margin (cp_stage1); pump_*_fwd and pump_*_nw_margin on cp_dbb; build:DR1
DR2    one gated rail cannot hold standby at ff_70c and the clock at ss_0c   high      separate switches with dynamic n-well bias                   build:DR2
DR3    EN falling while running collapses VD3 and returns charge to VIN     high      EN-low state, NWell selector, enstep bench                   pump_enstep rows on cp_dbb; build:bench:enstep for the block
DR4    extracted benches take hours against a 60-minute CI                  high      seconds per time point measured on the first cell            README, section 3: .ci/run held to two cores on 5fc95ac in 37 min 38 s (2026-12-24), and the budget test of steps and periods
DR5    standby transient from 0 V reads capacitor charging                  medium    standby at the DC operating point                            pump_standby rows on cp_dbb; build:bench:standby for the block
DR6    three planted faults could not fail as first entered                 medium    faults re-aimed and tried with --only faults                 faults quarter_switch_width and swapped_dscc_phases in signoff run --only faults; the second is not caught (startup:faults:swapped_dscc_phases)
DR7    kick bench passes on stored charge or overruns                       medium    bisection, each run from 0 V                                 build:DR7
DR8    RC limiter had no capacitance budget at ss_0c                        medium    scaled ring stages, resistor capacitance counted             build:DR8
DR9    oscillator wells forward-bias at cold start on VD3                   low       oscillator isolbox NWells on VIN                             build:DR9
DR10   full gm/ID grid too large to commit                                  low       tables built by make, slice committed                        make tables; the test of the committed slice re-sweeps it
=====  ===================================================================  ========  ===========================================================  ==================================

2. Second review of the plan
----------------------------

The cases below came from a second reading of the plan, which was changed for each. None was simulated yet except where the table says so.

====  ===================================================================  ========  ================================================================  ==================================================================
case  failing case                                                         severity  fix                                                               covered by
====  ===================================================================  ========  ================================================================  ==================================================================
R2.1  EN low leaves the pump PMOS switches on, which discharges VOUT       high      PMOS output switch between VD2 and VOUT, off while EN is low      rows pump_standby_irev and pump_enstep_vout_hold on cp_dbb
R2.2  an isolbox NWell on the wrong net passes LVS and every bench         high      the well check traces each NWell to its drawn net                 build:wells_check, build:fault:isolbox_wrong_net
R2.3  the driver supply switch cannot carry the clock edges                high      gate-boosted supply switches and pre-drivers on VNEG near -0.2 V  build:sizing, build:startup
R2.4  the enstep standby figure subtracts load current fed by COUT         medium    iin_off_na is the VIN current alone, a negative value fails       row pump_enstep_iin_off (at least 0) on cp_dbb; build:bench:enstep
R2.5  the pump selector omits VIN, so stage-1 wells forward-bias at start  high      selector on the highest of VIN, VD2, VOUT and VD3                 rows stage_step_nw_margin and stage_step_nwb_ready on cp_stage1
                                                                                                                                                       (selector on VIN and VD1); pump_rl500_nw_margin on cp_dbb
====  ===================================================================  ========  ================================================================  ==================================================================

3. Review of the change
-----------------------

The cases below came from the review of the changed plan. Both were shown by hand and with small ngspice points, and R3.2 was then run on cp_stage1.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix                                                            covered by
====  ==============================================================  ========  =============================================================  ================================================================
R3.1  parking the stage-2 PMOS gates at VOUT pulls VD1 up to VOUT     high      no inner node parked above VIN, output switch with its n-well  pump_standby at VOUT held at 0.75 V (irev_na, fwd_mv,
                                                                                on the selector output                                         nw_margin_mv), row pump_enstep_vout_hold
R3.2  capacitance on the selector output cannot hold an overshooting  medium    overshoot mended at the bulk net, selector sized so that NWB   rows stage_step_nw_margin and stage_step_nwb_ready on cp_stage1,
      bulk net and delays NWB at cold start                                     reaches VIN before the first clock edge at ss_0c               pump_rl500_nw_margin on cp_dbb with its selector, on the
                                                                                                                                               schematic and, in make crosscheck, on the isolbox netlist
====  ==============================================================  ========  =============================================================  ================================================================

The stage_step bench shows the R3.2 case on cp_stage1 (signoff run of signoff/startup.toml, 2026-12-22). NWB from a transistor selector on VIN and VD1 reaches 97% of VIN within 1.5 us of a 1 us VIN step at every corner. With the 2 pF bulk-net capacitors the bulk nets still pass NWB by up to 20 mV at ff_70c, and the first cut without them passed it by 62 mV at tt (design notes, sections 5 and 6).

4. Review of the capacitor change
---------------------------------

The cases below came from the review of the change to MOS flying capacitors with MIM over them, made because rule MIM.gR holds about 262 pF of MIM for the whole chip. The review ran single-device points, C-V ramps, a two-stage pump with ideal switches and a cold start with the kit's isolbox model. The plan was changed for each case.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix                                                            covered by
====  ==============================================================  ========  =============================================================  ================================================================
R4.1  clocks parked at VIN hold VIN across the drivers' pull-down     high      clocks parked at 0 V, and a pump input switch that cuts the    row pump_standby_iin at ff_70c (6.79 nA on cp_dbb),
      NMOS, which leaks 0.64 uA to 0.8 uA at ff_70c                             pump from VIN while EN is low                                  build:bench:standby
R4.2  capacitors sized at their no-load voltage swing into            high      each capacitor sized from the charge that it moves between     capacitor table and its transient hand check (make tables);
      depletion at 2 uA, and VOUT falls to 362 mV to 464 mV at ss_0c            its two phase voltages at 2 uA and ss_0c, integrated over the  pump_load2u at ss_0c (row pump_vout); each node's charge per
                                                                                capacitor table, VD1 and VD2 solved together                   cycle against a single-capacitor bench in coldstart proof --pump,
                                                                                                                                               build:bench:load2u
R4.3  the stage-1 capacitors' isolboxes put about 15 pF from each     medium    those isolbox NWells on VIN, which the well check names as     pump_rl500 on the isolbox netlist in make crosscheck,
      clock onto the selector output, so NWB lags VIN at the first              their net                                                      build:wells_check:stage1_cap_nwell
      edge by 156 mV
====  ==============================================================  ========  =============================================================  ================================================================

The capacitor table (design notes, section 10) holds the capacitance and gate current per um2 of the three constructions at the three corners, and its charge integral is the quantity that the sizing of R4.2 takes. The transient hand check compares that integral with the charge of a single MOS capacitor in ngspice on every CI run.

5. Review of the pump input switch
----------------------------------

The cases below came from the review of the pump input switch, which answers R4.1. The review ran a reduced two-stage pump with ideal DSCC switches and ideal clocks at tt and ff_70c. The plan was changed for each case.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix                                                            covered by
====  ==============================================================  ========  =============================================================  ================================================================
R5.1  VD0 swings with the DSCC dumps and refills, and with the        high      a reservoir capacitor of about 30 pF on VD0, the n-well        fwd_mv of the pump benches, pump_enstep_fwd at the restart;
      input switch's n-well 0.3 V below VIN its VD0-side junction               forward-biased only once VNEG is built and VD0 is back at      the forward-biased n-well was tried and not kept (design
      reaches 331 mV running and 355 mV to 369 mV at restart                    VIN, the switch sized from IOUT and its refill peaks           notes, section 12.5)
R5.2  after EN falls the pump's charge flows back into VIN through    medium    while EN is low the input switch's gate and n-well are on the  row pump_enstep_iin_off (at least 0) on cp_dbb
      the input switch, -17.6 nA at ff_70c over the last 100 us                 selector output, as the output switch's are
====  ==============================================================  ========  =============================================================  ================================================================

6. Review of the pump cp_dbb
----------------------------

With cp_dbb at schematic level the rows build:cp_dbb, build:cp_dbb:pump_capacitance, build:cp_dbb:input_switch, build:R3.2:pump_selector, build:R4.2:capacitor_sizing, build:R4.2:plan_capacitor_figures, build:R4.3:rl500_isolbox and build:sizing:ron_reading left signoff/pending. R4.2 is now covered by pump_load2u at ss_0c, R4.3 by pump_rl500 on the isolbox netlist in `make crosscheck`, and the running part of R5.1 by the fwd_mv of the three pump benches, which holds the input switch's VD0-side junction. The restart part of R5.1, R5.2 and the standby cases wait for the EN-low benches.

The cases below came from the review of cp_dbb at schematic level (design notes, section 11), by one reviewer with no part in the change, given the specification, the block's architecture and the built pump. The review ran 27 ngspice decks on the schematic netlist at the three corners on 2026-12-22, with the pump benches and variants of them (clock swing and frequency, VNEG arrival, a 1 ms VIN ramp, EN falling after rl500 settled). The isolbox netlist was not run. R6.2, R6.3 and R6.6 were mended in the design, and the others stand as open rows.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix or reason                                                  covered by
====  ==============================================================  ========  =============================================================  ================================================================
R6.1  EN falling: the steering NMOS on VNEG stay on with EN at 0 V,   high      mended: a steering without a latch, each contention ratioed    pump_enstep rows; with VNEG held at -0.2 V for 50 us after
      so GSW stays low (iin_off -10.1 nA at tt), or with VNEG                   at the corner where it must win (design notes, section 12.1)   EN falls the hold fell to 94.8 % at tt, so the VNEG pump
      returning to 0 V NWB is pulled from 1.02 V to 0.23 V, 408 mV                                                                             must discharge it within 20 us (build:vneg_pump:discharge_time)
      forward and -400 mV margin at tt
R6.2  the 2 uA row at ss_0c collapsed with 90% clock swing (98.6 mV)  high      the sizing takes the clock at 90% of VIN, the least the        row pump_vout_swing90 (pump_load2u with at = {swing = 0.9});
      and fell to 453.7 mV at 50 kHz                                            osc_swing row allows; 623 mV at 90% swing and 651 mV at        50 kHz by hand deck only, build:R6.2:lowest_clock
                                                                                50 kHz and ss_0c after the change, on cp_dbb alone with bench
                                                                                clocks (hand deck, 2026-12-22); through clk_drv the row fails
                                                                                there
R6.3  NWB reached 97% of VIN after the first clock edge at ss_0c      medium    a 20 um VIN pair in the selector, whose gate no longer floats  row pump_nwb_ready; with the isolbox junctions about three
      (17.8 us), and VNEG at 1 us left the VD0 p-wells 114 mV over              up with VIN through its own overlap; GSW held at NWB until     periods (test:isolbox:pump_nwb_ready); build:R6.3:early_vneg
      NWB                                                                       NWB is up is left to the EN-low steering
R6.4  a selector cell holds its output only by leakage when its       medium    not mended: the selector tree is the plan's, and a cell with   build:R6.4:selector_dead_band
      inputs are equal (VD2 and VOUT while running); with a 1 ms VIN            other inputs needs the review of the plan
      ramp at ss_0c the margin was -19.8 mV
R6.5  ideal bench clocks hide the pump's margins, and nw_margin_mv    medium    swing covered by R6.2's row; 5% overlap gave 650.1 mV at       drv_rl500, drv_load2u and drv_rl100 print overlap_pct and
      reads the clock-top term at 0 mV                                          ss_0c (hand deck); the driver benches run real clocks, and     swing_pct with rows; every transient bench prints nw_pump_mv
                                                                                every transient bench prints the pump's wells apart            and nw_clock_mv (design notes, section 14.4)
R6.6  the reservoir's four cmim units were in the sized file and the  low       the generator writes them (CR_1 to CR_4 on VD0)                test_reservoir_carries_its_cmim_units
      MIM total but not in the netlists
====  ==============================================================  ========  =============================================================  ================================================================

The review found sound: the baseline figures of section 11.4 reproduced to every printed digit at ss_0c; a cold start straight into a 2 uA sink with 20 mV compliance, which reached 588 mV; recovery from 200 us at 100 kOhm to 634 mV at 2 uA; VNEG at 1 us at ff_70c; and the junction and margin lists of the benches against the isolbox netlist (read).

7. Review of the pump with EN low
---------------------------------

With pump_standby and pump_enstep on cp_dbb the rows build:cp_dbb:en_low, build:R6.1:en_steering, build:DR3, build:DR5, build:R3.1:standby_vout, build:R3.1:enstep_vout_hold, build:R4.1:pump_standby, build:R5.1:input_switch_junction and build:R5.2:enstep_iin_off left signoff/pending. The block-level standby and EN-step rows stay until the block exists.

The cases below came from the review of the EN steering and the two benches (design notes, section 12), by one reviewer with no part in the change, given the specification, the block's architecture and the built pump. The review ran about 40 transient decks of the EN step, the standby points on both netlists and about 50 DC decks of the steering alone, on 2026-12-23. It ran no mismatch, no sf or fs corner in transient, no clock overlap and no real oscillator, driver or VNEG pump. Its runs reproduced the bench's figures at the three corners to the printed digit.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix or reason                                                  covered by
====  ==============================================================  ========  =============================================================  ================================================================
R8.1  EN falling in 3 us at ff_70c: GSW reaches NWB after the clocks  high      not mended in the pump: the drivers must park the clocks on    build:clk_drv:park_order; pump_enstep steps EN in 1 us, where
      park one period after EN began to fall, so VOUT shares charge             the pump's own signal that GSW stands at NWB, not after a      GSW stands at NWB 1.03 us after EN begins to fall at ff_70c
      with stage 2: hold 86.5 %, iin_off -0.47 nA, margin -40.4 mV              fixed delay; an EN that stops the clock at once
      (-207 mV on the isolbox netlist)                                          needs that order
R8.2  the VIN current is negative from 8 us to 133 us after EN falls  medium    not mended: the shared pump level stands a few mV over NWB     figure qin_return_pc of pump_enstep (0.13 pC at ff_70c);
      at ff_70c (to -2.2 nA), so iin_off_na holds only because of               and GSW a few mV under it, so the input switch returns charge  build:R8.2:vin_charge_return
      its window; with 150 us of EN low it read -0.98 nA                        until that level decays past VIN; MIN's gate needs a level
                                                                                above VD0 while EN is low
R8.3  with the clocks parked as EN falls, MOUT closes at the restart  medium    the park order of R8.1 keeps the stage-2 bulk nets at the      build:clk_drv:park_order; pump_enstep, margin 0 mV at tt
      onto VOUT at 60 mV, pulls VD2, VD3 and NWB to 0.385 V and                 shared level, and the bench's restart holds at tt and ss_0c
      leaves BY2 at 0.44 V: margin -126 mV at tt
R8.4  at VIN of 0.24 V to 0.26 V, ss_0c, GSW takes 9 us to 21 us to   low       below the 0.26 V stretch row; a level shifter not ratioed      build:R8.4:steering_low_vin
      reach NWB, and in DC at 0.26 V ENH loses against MKP once NWB             against VIN would remove the dependence
      passes 1.035 V, 50 mV over the 0.98 V that the pump gives
R8.5  VNEG left at -0.2 V with EN low: 353 nA from VIN at ff_70c,     low       confirms the VNEG pump's discharge row; MGN's gate swings      build:vneg_pump:discharge_time
      7.8 uA into a held VOUT at tt, 423 mV forward at ss_0c                    only to 0 V, and EN at the VNEG level would remove the need
R8.6  with a 100 MOhm load VOUT decays only 9 mV in the window, so    low       a limit of the bench, whose load is 500 kOhm                   none
      it cannot rise 10 mV more and restart_periods never reads
====  ==============================================================  ========  =============================================================  ================================================================

The review found sound: the standby points on the isolbox netlist (7.06 nA at ff_70c), EN low from power-up with EN rising at 300 us, a 1 ms VIN ramp with EN low, EN low for one period and for 2 us to 400 us, VNEG back 1 us after EN rises, VOUT held at 0.75 V through the EN step, EN falls of 5 us at tt and 10 us at ss_0c, and VNEG held for 10 us at tt and 20 us at ff_70c. The steering did not stick in any of these.

8. The drivers' cases of the plan's review
------------------------------------------

clk_drv (design notes, section 14) answers the cases R7.1 to R7.3, which an earlier review found with drivers of first-cut sizes (55 uA peak, 36 pC an edge and 56 pC a cycle at ss_0c and 2 uA in its run). The table below names the fix and the run that covers each. No reviewer with no part in the change has reviewed clk_drv itself, and its own misses stand in signoff/pending.

====  ==============================================================  ========  =============================================================  ================================================================
case  failing case                                                    severity  fix or reason                                                  covered by
====  ==============================================================  ========  =============================================================  ================================================================
R7.1  a 1 us VIN step couples the clock lines up through the          high      the capacitor isolbox NWells on NWC, fed from VIN by 400 um    drv_rl500 and drv_load2u on the isolbox netlists in `make
      capacitor isolbox junctions                                               in clk_drv; the clamps hold the clocks, and the first edge     crosscheck`, nw_margin_mv and nw_clock_mv
                                                                                waits for NWC through the well sense
R7.2  a fast falling edge at the boost couples VD1 under VD0 (384 mV  high      last stages sized for one eighth of the period, the pull-up    drv_rl500 fwd_mv: 396.7 mV at ss_0c, not met; pull-downs of
      at ss_0c)                                                                 for the fastest corner; the edge speed did not lower the       22 um to 150 um gave 393 mV to 399 mV, and a later boost of
                                                                                forward bias, which comes from boosting the input switch       the pump's switches 329.9 mV (build:drv:boost_order)
                                                                                before the pump has run
R7.3  a floating clock line in a break-before-make gap, and a clock   medium    both devices of a last stage share one gate, so no line        drv benches: overlap_pct 0, clk_low_mv 24.7 mV to 42.2 mV,
      over VIN                                                                  floats; each phase waits for the other clock's sense, so the   clk_high_mv up to 1.33 mV (signoff run of 2026-12-23)
                                                                                falling clock leads at every edge
====  ==============================================================  ========  =============================================================  ================================================================

