* pump_enstep -- made by: coldstart generate
* ==============================================================================
*  pump_enstep.spice -- cp_dbb settled into 500 kOhm, EN low for 200 us and high again
* ==============================================================================
* VIN steps from 0 V with every node at 0 V (uic), as in pump_rl500.

* ------------------------------------------------------------------------------
*  Supplies, EN and clocks
* ------------------------------------------------------------------------------

* EN follows VIN up, falls at the settled point and rises LOW_US later.
* VNEG steps to its level as in the cold-start benches, returns to 0 V
* while EN is low and builds up again after the same allowance. The clocks
* park at 0 V one period after EN falls and resume as EN rises. Every
* window is timed in the control block.
.param swing = 1
.csparam vdd = {vdd}
.csparam clock_swing = {swing}

VVIN  VIN  0 PWL(0 0 1u {vdd})
VENL  ENL  0 PULSE(0 1 1 1u 1u 1 2)
BEN   EN   0 V = v(vin) * (1 - v(enl))
VNEGS NEGS 0 PWL(0 0 50u 0 51u -0.2)
VNEGL NEGL 0 PULSE(0 1 1 1u 1u 1 2)
BVNEG VNEG 0 V = v(negs) * (1 - v(negl))
VVSS  VSS  0 0

VCLK  CLKR  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)
VCLKB CLKBR 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)
VPARK PARK  0 PULSE(0 1 1 1u 1u 1 2)
BCLK  CLK   0 V = v(clkr) * (1 - v(park))
BCLKB CLKB  0 V = v(clkbr) * (1 - v(park))

* ------------------------------------------------------------------------------
*  Load and device under test
* ------------------------------------------------------------------------------

RLOAD VOUT 0 500000
CLOAD VOUT 0 168p
XDUT  VIN VOUT CLK CLKB EN VNEG VIN VSS cp_dbb

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------

.options method=gear

.control
* clock frequency and run length from the simulation temperature
let celsius = $temp
let fclk = 0
let periods = 0
if abs(celsius - 0) < 0.01
  let fclk = 60000
  let periods = 60
end
if abs(celsius - 27) < 0.01
  let fclk = 200000
  let periods = 80
end
if abs(celsius - 70) < 0.01
  let fclk = 700000
  let periods = 100
end
if fclk = 0
  echo "Error: pump_enstep has no clock frequency at $temp C"
  quit 1
end

* First edge one period after the start. The PULSE vector is passed whole
* because $& rounds to six digits, which lets the clocks overlap by microvolts.
let period = 1 / fclk
let clock = vector(7)
let clock[0] = 0
let clock[1] = vdd * clock_swing
let clock[2] = period
let clock[3] = period / 8
let clock[4] = period / 8
let clock[5] = period / 2 - period / 8
let clock[6] = period
alter @vclk[pulse] = clock
let clock[2] = 1.5 * period
alter @vclkb[pulse] = clock

* EN-low window, after the settled run of the cold-start bench
let settle = periods
let periods = settle + ceil(200e-6 / period - 1e-6) + 20
let t_off = (settle + 0.25) * period
let t_on = t_off + ceil(200e-6 / period - 1e-6) * period
let pulse = vector(7)
let pulse[0] = 0
let pulse[1] = 1
let pulse[2] = t_off
let pulse[3] = 1u
let pulse[4] = 1u
let pulse[5] = t_on - t_off - 1u
let pulse[6] = 4 * periods * period
alter @venl[pulse] = pulse
let pulse[5] = t_on + 5e-05 - t_off - 1u
alter @vnegl[pulse] = pulse
let pulse[2] = t_off + period
let pulse[3] = period / 8
let pulse[4] = period / 8
let pulse[5] = t_on - t_off - period - period / 8
alter @vpark[pulse] = pulse
let step = period / 200
let stop = periods * period
tran $&step $&stop uic

* VOUT at the EN edges, and its load-only decay over the window
meas tran vout_off find v(vout) at=t_off
meas tran vout_on find v(vout) at=t_on
let vout_hold_pct = 100 * vout_on / (vout_off * exp(-(t_on - t_off) / 8.4e-05))
let vout_off_mv = 1000 * vout_off
let vout_on_mv = 1000 * vout_on

* mean VIN current over the end of the window, nothing subtracted
let iin = -i(vvin)
let iin_from = t_on - 100e-6
meas tran iin_area integ iin from=iin_from to=t_on
let iin_off_na = 1e9 * iin_area / 100e-6

* charge returned into VIN over the window, from two periods after EN falls
let back = (iin lt 0) * (0 - iin)
let back_from = t_off + 2 * period
meas tran back_area integ back from=back_from to=t_on
let qin_return_pc = 1e12 * back_area

* first time after EN rises that VOUT stands 10 mV over its value then;
* a VOUT that never gets there voids the run
let restart_gap = v(vout) - vout_on - 0.01
let restarted = (time ge t_on) * (restart_gap ge 0)
let restart = vecmin(time + (1 - restarted) * 1e3)
let restart_periods = (restart - t_on) / period

* largest forward bias and least NWell margin from the EN fall on
let after = time ge t_off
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
let forward = forward * after - (1 - after)
let fwd_mv = floor(1e9 * vecmax(forward) + 0.5) / 1e6
let margin = v(xdut.nwb) - v(xdut.bx1)
let margin = min(margin, v(xdut.nwb) - v(xdut.by1))
let margin = min(margin, v(vin) - v(clk))
let margin = min(margin, v(vin) - v(clkb))
let margin = min(margin, v(xdut.nwb) - v(xdut.bx2))
let margin = min(margin, v(xdut.nwb) - v(xdut.by2))
let margin = min(margin, v(xdut.nwb) - v(xdut.vd0))
let margin = min(margin, v(xdut.nwb) - v(vneg))
let margin = margin * after + (1 - after)
let nw_margin_mv = floor(1e9 * vecmin(margin) + 0.5) / 1e6

echo "vout_hold_pct = $&vout_hold_pct"
echo "iin_off_na = $&iin_off_na"
if restart < 1
  echo "restart_periods = $&restart_periods"
else
  echo "Error: VOUT does not rise 10 mV after EN rises"
end
echo "fwd_mv = $&fwd_mv"
echo "nw_margin_mv = $&nw_margin_mv"
echo "vout_off_mv = $&vout_off_mv"
echo "vout_on_mv = $&vout_on_mv"
echo "qin_return_pc = $&qin_return_pc"

* run cost, read by coldstart timing
rusage trantime accept
.endc
.end
