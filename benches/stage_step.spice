* stage bench of cp_stage1 from a VIN step, with a transistor selector
* ==============================================================================
*  stage_step.spice -- cp_stage1 from cold start with a real NWB selector
* ==============================================================================
* VIN steps from 0 V in 1 us with every node at 0 V. NWB comes from a
* cross-coupled PMOS selector on VIN and VD1 in place of an ideal maximum, and
* the clocks start one period after the step.

* ------------------------------------------------------------------------------
*  NWB selector
* ------------------------------------------------------------------------------

.subckt nwsel A B OUT
XMA OUT B A OUT sg13_lv_pmos w=10u l=0.5u ng=1
XMB OUT A B OUT sg13_lv_pmos w=10u l=0.5u ng=1
.ends

* ------------------------------------------------------------------------------
*  Supplies and clocks
* ------------------------------------------------------------------------------

.param period = 10u
.param edge   = 100n
.param start  = 10u

VVIN  VIN  0 PWL(0 0 1u {vdd})
VVSS  VSS  0 0
VCLKB CLKB 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
VCLK  CLK  0 PULSE(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
XSEL  VIN VD1 NWB nwsel

* ------------------------------------------------------------------------------
*  Load and device under test
* ------------------------------------------------------------------------------

RLOAD VD1 0 250k
CLOAD VD1 0 20p
XDUT  VIN VD1 CLK CLKB NWB VSS cp_stage1

* ------------------------------------------------------------------------------
*  Run: step, then 40 periods, figures over the last 10
* ------------------------------------------------------------------------------

.options method=gear
.tran 20n 410u uic

.control
run
meas tran vout avg v(vd1) from=310u to=410u
let vout_mv = vout * 1000
let nwb_gap = v(nwb) - 0.97 * v(vin)
meas tran nwb_ready when nwb_gap=0 rise=1 from=0.1u
let nwb_ready_us = nwb_ready * 1e6

* forward bias of every junction
let fnx = max(v(xdut.bx) - v(xdut.x), v(xdut.bx) - v(vin))
let fny = max(v(xdut.by) - v(xdut.y), v(xdut.by) - v(vin))
let fpx = max(v(xdut.x) - v(xdut.bx), v(vd1) - v(xdut.bx))
let fpy = max(v(xdut.y) - v(xdut.by), v(vd1) - v(xdut.by))
let fhx = max(v(xdut.bx) - v(nwb), v(vd1) - v(nwb))
let fhy = max(v(xdut.by) - v(nwb), v(vd1) - v(nwb))
let fsub = max(-v(xdut.bx), -v(xdut.by))
let fwd = max(max(max(fnx, fny), max(fpx, fpy)), max(max(fhx, fhy), fsub))
let fwd_mv = vecmax(fwd) * 1000

* isolbox NWell over its p-well
let margin = min(v(nwb) - v(xdut.bx), v(nwb) - v(xdut.by))
let nw_margin_mv = vecmin(margin) * 1000

echo "vout_mv = $&vout_mv"
echo "fwd_mv = $&fwd_mv"
echo "nw_margin_mv = $&nw_margin_mv"
echo "nwb_ready_us = $&nwb_ready_us"

* run cost, read by coldstart timing
rusage trantime accept
.endc
.end
