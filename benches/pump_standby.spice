* pump_standby -- made by: coldstart generate
* ==============================================================================
*  pump_standby.spice -- cp_dbb with EN low at its DC operating points
* ==============================================================================
* EN, both clocks and VNEG at 0 V, no resistive load. VOUT is first left on
* 168 pF with 1 TOhm to 0 V, which defines the operating point at ss_0c and
* carries under 0.1 pA, then held at 0.75 V by a source.

* ------------------------------------------------------------------------------
*  Supplies and hold source
* ------------------------------------------------------------------------------

.csparam vdd = {vdd}

VVIN  VIN  0 {vdd}
VEN   EN   0 0
VVNEG VNEG 0 0
VVSS  VSS  0 0
VCLK  CLK  0 0
VCLKB CLKB 0 0
VHOLD HOLD 0 0
RHOLD HOLD VOUT 1e12
CLOAD VOUT 0 168p
XDUT  VIN VOUT CLK CLKB EN VNEG VIN VSS cp_dbb

* ------------------------------------------------------------------------------
*  Operating points and figures
* ------------------------------------------------------------------------------

* The floating pump nodes leave the Newton matrix near singular at ss_0c,
* where an operating point from scratch did not converge on the isolbox
* netlist. Each point is therefore the end of a ramp in 10 mV steps of a DC
* sweep, VIN from 0 V and then VOUT from 0 V, each step starting from the
* last, with the KLU solver. The transient fallback is switched off,
* because it returns a state that is no operating point, so a point that
* does not converge voids the run.
.options klu itl1=1000 itl2=1000

.control
optran 1 1 1 0 0 0

* VOUT free
dc vvin 0 $&vdd 0.01
let last = length(v(vin)) - 1
let iin_na = -1e9 * i(vvin)[last]
let forward = v(xdut.vd0) - v(xdut.nwi)
let forward = max(forward, v(vin) - v(xdut.nwi))
let forward = max(forward, v(vss) - v(xdut.nwi))
let forward = max(forward, v(xdut.bx1) - v(xdut.x1))
let forward = max(forward, v(xdut.bx1) - v(xdut.vd0))
let forward = max(forward, v(xdut.by1) - v(xdut.y1))
let forward = max(forward, v(xdut.by1) - v(xdut.vd0))
let forward = max(forward, v(xdut.x1) - v(xdut.bx1))
let forward = max(forward, v(xdut.vd1) - v(xdut.bx1))
let forward = max(forward, v(vss) - v(xdut.bx1))
let forward = max(forward, v(xdut.y1) - v(xdut.by1))
let forward = max(forward, v(xdut.vd1) - v(xdut.by1))
let forward = max(forward, v(vss) - v(xdut.by1))
let forward = max(forward, v(xdut.bx1) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd1) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.nwb))
let forward = max(forward, v(xdut.by1) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.vd0))
let forward = max(forward, v(xdut.bx2) - v(xdut.x2))
let forward = max(forward, v(xdut.bx2) - v(xdut.vd1))
let forward = max(forward, v(xdut.by2) - v(xdut.y2))
let forward = max(forward, v(xdut.by2) - v(xdut.vd1))
let forward = max(forward, v(xdut.x2) - v(xdut.bx2))
let forward = max(forward, v(xdut.vd2) - v(xdut.bx2))
let forward = max(forward, v(vss) - v(xdut.bx2))
let forward = max(forward, v(xdut.y2) - v(xdut.by2))
let forward = max(forward, v(xdut.vd2) - v(xdut.by2))
let forward = max(forward, v(vss) - v(xdut.by2))
let forward = max(forward, v(xdut.bx2) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd2) - v(xdut.nwb))
let forward = max(forward, v(xdut.by2) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd0) - v(xdut.bx2))
let forward = max(forward, v(xdut.vd0) - v(xdut.vd1))
let forward = max(forward, v(xdut.vd0) - v(xdut.by2))
let forward = max(forward, v(xdut.vd0) - v(xdut.x3))
let forward = max(forward, v(xdut.vd0) - v(xdut.vd2))
let forward = max(forward, v(xdut.vd0) - v(xdut.y3))
let forward = max(forward, v(xdut.x3) - v(xdut.vd3))
let forward = max(forward, v(vss) - v(xdut.vd3))
let forward = max(forward, v(xdut.y3) - v(xdut.vd3))
let forward = max(forward, v(vout) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd2) - v(xdut.nsa))
let forward = max(forward, v(vss) - v(xdut.nsa))
let forward = max(forward, v(vout) - v(xdut.nsa))
let forward = max(forward, v(xdut.nsa) - v(xdut.nsb))
let forward = max(forward, v(vss) - v(xdut.nsb))
let forward = max(forward, v(xdut.vd3) - v(xdut.nsb))
let forward = max(forward, v(vin) - v(xdut.nwb))
let forward = max(forward, v(xdut.nsb) - v(xdut.nwb))
let forward = max(forward, v(xdut.enb) - v(vin))
let forward = max(forward, v(vss) - v(vin))
let forward = max(forward, v(vss) - v(xdut.enb))
let forward = max(forward, v(xdut.enh) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.enh))
let forward = max(forward, v(xdut.gsw) - v(xdut.nwb))
let forward = max(forward, v(vneg) - v(xdut.gsw))
let forward = max(forward, v(xdut.nwi) - v(xdut.nwb))
let forward = max(forward, v(clk) - v(vin))
let forward = max(forward, v(clkb) - v(vin))
let forward = max(forward, v(xdut.vd0) - v(xdut.nwb))
let forward = max(forward, v(vneg) - v(xdut.nwb))
let forward = forward[last]
let fwd_mv = floor(1e9 * forward + 0.5) / 1e6
let margin = v(xdut.nwb) - v(xdut.bx1)
let margin = min(margin, v(xdut.nwb) - v(xdut.by1))
let margin = min(margin, v(vin) - v(clk))
let margin = min(margin, v(vin) - v(clkb))
let margin = min(margin, v(xdut.nwb) - v(xdut.bx2))
let margin = min(margin, v(xdut.nwb) - v(xdut.by2))
let margin = min(margin, v(xdut.nwb) - v(xdut.vd0))
let margin = min(margin, v(xdut.nwb) - v(vneg))
let margin = margin[last]
let nw_margin_mv = floor(1e9 * margin + 0.5) / 1e6
set fwd_free = "$&fwd_mv"
set margin_free = "$&nw_margin_mv"
set iin_free = "$&iin_na"

* VOUT held at 0.75 V
alter rhold = 1
dc vhold 0 0.75 0.01
let last = length(v(vout)) - 1
let iin_hold_na = -1e9 * i(vvin)[last]
let irev_na = -1e9 * i(vhold)[last]
let forward = v(xdut.vd0) - v(xdut.nwi)
let forward = max(forward, v(vin) - v(xdut.nwi))
let forward = max(forward, v(vss) - v(xdut.nwi))
let forward = max(forward, v(xdut.bx1) - v(xdut.x1))
let forward = max(forward, v(xdut.bx1) - v(xdut.vd0))
let forward = max(forward, v(xdut.by1) - v(xdut.y1))
let forward = max(forward, v(xdut.by1) - v(xdut.vd0))
let forward = max(forward, v(xdut.x1) - v(xdut.bx1))
let forward = max(forward, v(xdut.vd1) - v(xdut.bx1))
let forward = max(forward, v(vss) - v(xdut.bx1))
let forward = max(forward, v(xdut.y1) - v(xdut.by1))
let forward = max(forward, v(xdut.vd1) - v(xdut.by1))
let forward = max(forward, v(vss) - v(xdut.by1))
let forward = max(forward, v(xdut.bx1) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd1) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.nwb))
let forward = max(forward, v(xdut.by1) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.vd0))
let forward = max(forward, v(xdut.bx2) - v(xdut.x2))
let forward = max(forward, v(xdut.bx2) - v(xdut.vd1))
let forward = max(forward, v(xdut.by2) - v(xdut.y2))
let forward = max(forward, v(xdut.by2) - v(xdut.vd1))
let forward = max(forward, v(xdut.x2) - v(xdut.bx2))
let forward = max(forward, v(xdut.vd2) - v(xdut.bx2))
let forward = max(forward, v(vss) - v(xdut.bx2))
let forward = max(forward, v(xdut.y2) - v(xdut.by2))
let forward = max(forward, v(xdut.vd2) - v(xdut.by2))
let forward = max(forward, v(vss) - v(xdut.by2))
let forward = max(forward, v(xdut.bx2) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd2) - v(xdut.nwb))
let forward = max(forward, v(xdut.by2) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd0) - v(xdut.bx2))
let forward = max(forward, v(xdut.vd0) - v(xdut.vd1))
let forward = max(forward, v(xdut.vd0) - v(xdut.by2))
let forward = max(forward, v(xdut.vd0) - v(xdut.x3))
let forward = max(forward, v(xdut.vd0) - v(xdut.vd2))
let forward = max(forward, v(xdut.vd0) - v(xdut.y3))
let forward = max(forward, v(xdut.x3) - v(xdut.vd3))
let forward = max(forward, v(vss) - v(xdut.vd3))
let forward = max(forward, v(xdut.y3) - v(xdut.vd3))
let forward = max(forward, v(vout) - v(xdut.nwb))
let forward = max(forward, v(xdut.vd2) - v(xdut.nsa))
let forward = max(forward, v(vss) - v(xdut.nsa))
let forward = max(forward, v(vout) - v(xdut.nsa))
let forward = max(forward, v(xdut.nsa) - v(xdut.nsb))
let forward = max(forward, v(vss) - v(xdut.nsb))
let forward = max(forward, v(xdut.vd3) - v(xdut.nsb))
let forward = max(forward, v(vin) - v(xdut.nwb))
let forward = max(forward, v(xdut.nsb) - v(xdut.nwb))
let forward = max(forward, v(xdut.enb) - v(vin))
let forward = max(forward, v(vss) - v(vin))
let forward = max(forward, v(vss) - v(xdut.enb))
let forward = max(forward, v(xdut.enh) - v(xdut.nwb))
let forward = max(forward, v(vss) - v(xdut.enh))
let forward = max(forward, v(xdut.gsw) - v(xdut.nwb))
let forward = max(forward, v(vneg) - v(xdut.gsw))
let forward = max(forward, v(xdut.nwi) - v(xdut.nwb))
let forward = max(forward, v(clk) - v(vin))
let forward = max(forward, v(clkb) - v(vin))
let forward = max(forward, v(xdut.vd0) - v(xdut.nwb))
let forward = max(forward, v(vneg) - v(xdut.nwb))
let forward = forward[last]
let fwd_mv = floor(1e9 * forward + 0.5) / 1e6
let margin = v(xdut.nwb) - v(xdut.bx1)
let margin = min(margin, v(xdut.nwb) - v(xdut.by1))
let margin = min(margin, v(vin) - v(clk))
let margin = min(margin, v(vin) - v(clkb))
let margin = min(margin, v(xdut.nwb) - v(xdut.bx2))
let margin = min(margin, v(xdut.nwb) - v(xdut.by2))
let margin = min(margin, v(xdut.nwb) - v(xdut.vd0))
let margin = min(margin, v(xdut.nwb) - v(vneg))
let margin = margin[last]
let nw_margin_mv = floor(1e9 * margin + 0.5) / 1e6
let iin_na = $iin_free
let fwd_mv = max(fwd_mv, $fwd_free)
let nw_margin_mv = min(nw_margin_mv, $margin_free)

echo "iin_na = $&iin_na"
echo "iin_hold_na = $&iin_hold_na"
echo "irev_na = $&irev_na"
echo "fwd_mv = $&fwd_mv"
echo "nw_margin_mv = $&nw_margin_mv"
.endc
.end
