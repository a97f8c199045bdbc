* pump_rl100 -- made by: coldstart generate
* ==============================================================================
*  pump_rl100.spice -- cp_dbb into 100 kOhm and 168 pF, with its input power
* ==============================================================================
* VIN, EN and VNEG step from 0 V with every node at 0 V (uic). VNEG
* reaches its target at 51 us, an allowance for its own pump.
* The load is 500 kOhm until it steps to the bench's own load halfway to
* the settled window, because a sink from 0 V drove VOUT below VSS and
* VNEG at its target from t = 0 lifted the stage-1 bulk nets over NWB.

* ------------------------------------------------------------------------------
*  Supplies and clocks
* ------------------------------------------------------------------------------

* the clock swing over VIN; a row may ask for less with at = {swing = 0.9}
.param swing = 1
.csparam vdd = {vdd}
.csparam clock_swing = {swing}

VVIN  VIN  0 PWL(0 0 1u {vdd})
VEN   EN   0 PWL(0 0 1u {vdd})
VVNEG VNEG 0 PWL(0 0 50u 0 51u -0.2)
VVSS  VSS  0 0

* timing is set in the control block from the temperature
VCLK  CLK  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)
VCLKB CLKB 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)

* ------------------------------------------------------------------------------
*  Load and device under test
* ------------------------------------------------------------------------------

* load step, timed in the control block
VSTEP STEP 0 PULSE(0 1 1 1u 1u 1 2)
BLOAD VOUT 0 I = v(vout) * ((1 - v(step)) / 500000 + v(step) / 100k)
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
  echo "Error: pump_rl100 has no clock frequency at $temp C"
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

* load step halfway to the settled window, over one clock edge
let clock[0] = 0
let clock[1] = 1
let clock[2] = floor((periods - 20) / 2) * period
let clock[5] = 2 * periods * period
let clock[6] = 4 * periods * period
alter @vstep[pulse] = clock
let step = period / 200
let stop = periods * period
tran $&step $&stop uic

* settled window: the last 20 clock periods and its halves for drift
* Means are integrals over the span, because meas avg is off by about
* one time step over the window.
let finish = vecmax(time)
let window = finish - 20 * period
let middle = finish - 10 * period
meas tran vout_mean_area integ v(vout) from=window to=finish
let vout_mean = vout_mean_area / (20 * period)
meas tran vout_early_area integ v(vout) from=window to=middle
let vout_early = vout_early_area / (10 * period)
meas tran vout_late_area integ v(vout) from=middle to=finish
let vout_late = vout_late_area / (10 * period)
let vout_mv = 1000 * vout_mean
let drift_pct = 100 * abs((vout_late - vout_early) / vout_mean)
let fclk_khz = fclk / 1000


* power delivered by each source; the drivers draw the clocks' from VIN
let p_load = v(vout) * v(vout) / 100000
let p_vin = -v(vin) * i(vvin)
let p_clock = -v(clk) * i(vclk) - v(clkb) * i(vclkb)
let p_en = -v(en) * i(ven)
let p_neg = -v(vneg) * i(vvneg)
meas tran pout_area integ p_load from=window to=finish
let pout = pout_area / (20 * period)
meas tran pvin_area integ p_vin from=window to=finish
let pvin = pvin_area / (20 * period)
meas tran pclock_area integ p_clock from=window to=finish
let pclock = pclock_area / (20 * period)
meas tran pen_area integ p_en from=window to=finish
let pen = pen_area / (20 * period)
meas tran pneg_area integ p_neg from=window to=finish
let pneg = pneg_area / (20 * period)
let pin = pvin + pclock
let pce_pct = 100 * pout / pin
let pin_nw = 1e9 * pin
let pout_nw = 1e9 * pout
let pen_nw = 1e9 * pen
let pneg_nw = 1e9 * pneg

* largest forward bias of any junction over the run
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
let fwd_mv = floor(1e9 * vecmax(forward) + 0.5) / 1e6

* least isolbox NWell over its p-well over the run
let margin = v(xdut.nwb) - v(xdut.bx1)
let margin = min(margin, v(xdut.nwb) - v(xdut.by1))
let margin = min(margin, v(vin) - v(clk))
let margin = min(margin, v(vin) - v(clkb))
let margin = min(margin, v(xdut.nwb) - v(xdut.bx2))
let margin = min(margin, v(xdut.nwb) - v(xdut.by2))
let margin = min(margin, v(xdut.nwb) - v(xdut.vd0))
let margin = min(margin, v(xdut.nwb) - v(vneg))
let nw_margin_mv = floor(1e9 * vecmin(margin) + 0.5) / 1e6

* the pump's own wells apart from the capacitor wells over the clocks
let pumpwell = v(xdut.nwb) - v(xdut.bx1)
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.by1))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.bx2))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.by2))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.vd0))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(vneg))
let clockwell = v(vin) - v(clk)
let clockwell = min(clockwell, v(vin) - v(clkb))
let nw_pump_mv = floor(1e9 * vecmin(pumpwell) + 0.5) / 1e6
let nw_clock_mv = floor(1e9 * vecmin(clockwell) + 0.5) / 1e6

echo "pce_pct = $&pce_pct"
echo "pin_nw = $&pin_nw"
echo "pout_nw = $&pout_nw"
echo "pen_nw = $&pen_nw"
echo "pneg_nw = $&pneg_nw"
echo "vout_mv = $&vout_mv"
echo "drift_pct = $&drift_pct"
echo "fwd_mv = $&fwd_mv"
echo "nw_margin_mv = $&nw_margin_mv"
echo "nw_pump_mv = $&nw_pump_mv"
echo "nw_clock_mv = $&nw_clock_mv"
echo "fclk_khz = $&fclk_khz"

* run cost, read by coldstart timing
rusage trantime accept
.endc
.end
