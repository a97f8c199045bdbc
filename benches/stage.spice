* stage bench of cp_stage1
* ==============================================================================
*  stage.spice -- cp_stage1 pumping into 250 kOhm
* ==============================================================================
* The selector output is modelled as the higher of VIN and VD1, the least NWB
* that stage 1 can be given, so nw_margin_mv has no headroom from the bench.

* ------------------------------------------------------------------------------
*  Supplies and clocks
* ------------------------------------------------------------------------------

.param period = 10u
.param edge   = 100n

VVIN  VIN  0 {vdd}
VVSS  VSS  0 0
VCLK  CLK  0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
VCLKB CLKB 0 PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
BNWB  NWB  0 V = max(V(VIN), V(VD1))

* ------------------------------------------------------------------------------
*  Load and device under test
* ------------------------------------------------------------------------------

RLOAD VD1 0 250k
CLOAD VD1 0 20p
XDUT  VIN VD1 CLK CLKB NWB VSS cp_stage1

* The operating point finds bulk nets near -1 V once the isolbox diodes are in
* the netlist, so every inner node is guided to VIN.
.nodeset v(vd1)={vdd} v(xdut.x)={vdd} v(xdut.y)={vdd} v(xdut.bx)={vdd} v(xdut.by)={vdd}

* ------------------------------------------------------------------------------
*  Run: 40 periods, figures over the last 10
* ------------------------------------------------------------------------------

.options method=gear
.tran 20n 400u

.control
run
meas tran vout avg v(vd1) from=300u to=400u
let vout_mv = vout * 1000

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

* run cost, read by coldstart timing
rusage trantime accept
.endc
.end
