* drv_rl100 -- made by: coldstart generate
* ==============================================================================
*  drv_rl100.spice -- cp_dbb through clk_drv into 100 kOhm and 168 pF, with its input power
* ==============================================================================
* VIN, EN and VNEG step from 0 V with every node at 0 V (uic). VNEG
* reaches its target at 51 us, an allowance for its own pump.
* The load is 500 kOhm until it steps to the bench's own load halfway to
* the settled window, because a sink from 0 V drove VOUT below VSS and
* VNEG at its target from t = 0 lifted the stage-1 bulk nets over NWB.
* The phases come from bench sources with edges of 1% of the period; the
* clocks at the pump are clk_drv's, which holds them at 0 V until its
* capacitor well net NWC stands near VIN.

* ------------------------------------------------------------------------------
*  Supplies and logic-level phases
* ------------------------------------------------------------------------------

.csparam vdd = {vdd}
.csparam clock_swing = 1

VVIN  VIN  0 PWL(0 0 1u {vdd})
VEN   EN   0 PWL(0 0 1u {vdd})
VVNEG VNEG 0 PWL(0 0 50u 0 51u -0.2)
VVSS  VSS  0 0

* phases of VIN swing as the ring's buffers give them, timed in the control block
VPHI  PHI  0 PULSE(0 {vdd} 10u 1u 1u 3u 10u)
VPHIB PHIB 0 PULSE(0 {vdd} 15u 1u 1u 3u 10u)

* ------------------------------------------------------------------------------
*  Load, drivers and pump
* ------------------------------------------------------------------------------

* load step, timed in the control block
VSTEP STEP 0 PULSE(0 1 1 1u 1u 1 2)
BLOAD VOUT 0 I = v(vout) * ((1 - v(step)) / 500000 + v(step) / 100k)
CLOAD VOUT 0 168p
XDRV  VIN PHI PHIB EN VNEG CLK CLKB NWC VSS clk_drv
XDUT  VIN VOUT CLK CLKB EN VNEG NWC VSS cp_dbb

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------

.options method=gear trtol=1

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
  echo "Error: drv_rl100 has no clock frequency at $temp C"
  quit 1
end

* First edge one period after the start. The PULSE vector is passed whole
* because $& rounds to six digits, which lets the clocks overlap by microvolts.
let period = 1 / fclk
let clock = vector(7)
let clock[0] = 0
let clock[1] = vdd * clock_swing
let clock[2] = period
let clock[3] = period / 100
let clock[4] = period / 100
let clock[5] = period / 2 - period / 100
let clock[6] = period
alter @vphi[pulse] = clock
let clock[2] = 1.5 * period
alter @vphib[pulse] = clock

* load step halfway to the settled window, over one clock edge
let clock[0] = 0
let clock[1] = 1
let clock[2] = floor((periods - 20) / 2) * period
let clock[5] = 2 * periods * period
let clock[6] = 4 * periods * period
alter @vstep[pulse] = clock
let step = period / 1000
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

meas tran vin_mean_area integ v(vin) from=window to=finish
let vin_mean = vin_mean_area / (20 * period)

* power delivered by each source; the phases and VNEG stand in for the
* ring's buffers and the VNEG pump, so their power is input too
let p_load = v(vout) * v(vout) / 100000
let p_vin = -v(vin) * i(vvin)
let p_clock = -v(phi) * i(vphi) - v(phib) * i(vphib)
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
let pin = pvin + pclock + pneg
let pce_pct = 100 * pout / pin
let pin_nw = 1e9 * pin
let pout_nw = 1e9 * pout
let pen_nw = 1e9 * pen
let pneg_nw = 1e9 * pneg

* clocks at the pump over the settled window: overlap above VIN / 2
let half = vin_mean / 2
let both = (v(clk) gt half) * (v(clkb) gt half)
meas tran overlap_area integ both from=window to=finish
let overlap = overlap_area / (20 * period)
let overlap_pct = 100 * overlap

* Each period's high level is its maximum, and each edge runs from 10% to
* 90% of it. A rising edge's 10% point is searched from 0.3 periods before
* its 90% point, so that a coupled bump of the low clock half a period
* earlier is not taken for the edge's start; an edge that is slower reads
* one period.
let high = 1e3
let edge = 0
let k = 0
while k < 20
  let t1 = window + k * period
  let t2 = t1 + period
  meas tran h_clk max v(clk) from=$&t1 to=$&t2
  let high = min(high, h_clk)
  let lo_clk = 0.1 * h_clk
  let hi_clk = 0.9 * h_clk
  meas tran r9_clk when v(clk)=$&hi_clk rise=1 td=$&t1
  let r1_from = r9_clk - 0.3 * period
  meas tran r1_clk when v(clk)=$&lo_clk rise=1 td=$&r1_from
  meas tran f9_clk when v(clk)=$&hi_clk fall=1 td=$&t1
  meas tran f1_clk when v(clk)=$&lo_clk fall=1 td=$&f9_clk
  let rise_clk = r9_clk - r1_clk
  let fall_clk = f1_clk - f9_clk
  if rise_clk le 0
    let rise_clk = period
  end
  let edge = max(edge, max(rise_clk, fall_clk))
  meas tran h_clkb max v(clkb) from=$&t1 to=$&t2
  let high = min(high, h_clkb)
  let lo_clkb = 0.1 * h_clkb
  let hi_clkb = 0.9 * h_clkb
  meas tran r9_clkb when v(clkb)=$&hi_clkb rise=1 td=$&t1
  let r1_from = r9_clkb - 0.3 * period
  meas tran r1_clkb when v(clkb)=$&lo_clkb rise=1 td=$&r1_from
  meas tran f9_clkb when v(clkb)=$&hi_clkb fall=1 td=$&t1
  meas tran f1_clkb when v(clkb)=$&lo_clkb fall=1 td=$&f9_clkb
  let rise_clkb = r9_clkb - r1_clkb
  let fall_clkb = f1_clkb - f9_clkb
  if rise_clkb le 0
    let rise_clkb = period
  end
  let edge = max(edge, max(rise_clkb, fall_clkb))
  let k = k + 1
end
let swing_pct = 100 * high / vin_mean
let edge_us = 1e6 * edge

* largest excursion of either clock below 0 V and above VIN from t = 0
let clk_low_mv = 1000 * max(0 - vecmin(v(clk)), 0 - vecmin(v(clkb)))
let clk_high_mv = 1000 * max(vecmax(v(clk) - v(vin)), vecmax(v(clkb) - v(vin)))

* largest drop across the driver supply switch over the settled window
let drop = v(vin) - v(xdrv.vdrv)
meas tran drop_max max drop from=window to=finish
let drop_mv = 1000 * drop_max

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
let forward = max(forward, v(clk) - v(nwc))
let forward = max(forward, v(vss) - v(nwc))
let forward = max(forward, v(clkb) - v(nwc))
let forward = max(forward, v(xdut.vd0) - v(xdut.nwb))
let forward = max(forward, v(vneg) - v(xdut.nwb))
let forward = max(forward, v(xdrv.enb) - v(vin))
let forward = max(forward, v(vss) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.enb))
let forward = max(forward, v(vss) - v(xdrv.menx))
let forward = max(forward, v(xdrv.gds) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.gds))
let forward = max(forward, v(vneg) - v(xdrv.mgnx))
let forward = max(forward, v(xdrv.vdrv) - v(xdrv.enb))
let forward = max(forward, v(vin) - v(xdrv.enb))
let forward = max(forward, v(nwc) - v(vin))
let forward = max(forward, v(xdrv.rdyb) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.rdyb))
let forward = max(forward, v(xdrv.enix) - v(vin))
let forward = max(forward, v(xdrv.eni) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.eni))
let forward = max(forward, v(xdrv.enib) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.enib))
let forward = max(forward, v(vss) - v(xdrv.mjnx))
let forward = max(forward, v(vneg) - v(xdrv.vnl))
let forward = max(forward, v(vneg) - v(xdrv.mfnx))
let forward = max(forward, v(xdrv.sax) - v(vin))
let forward = max(forward, v(xdrv.sa) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.sa))
let forward = max(forward, v(xdrv.na) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.na))
let forward = max(forward, v(vss) - v(xdrv.na1))
let forward = max(forward, v(xdrv.ha) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.ha))
let forward = max(forward, v(xdrv.pa1) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.pa1))
let forward = max(forward, v(vneg) - v(xdrv.mbanx))
let forward = max(forward, v(xdrv.pa2) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.pa2))
let forward = max(forward, v(xdrv.ga) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.ga))
let forward = max(forward, v(vneg) - v(xdrv.mpanx))
let forward = max(forward, v(clk) - v(xdrv.vdrv))
let forward = max(forward, v(vss) - v(xdrv.vdrv))
let forward = max(forward, v(vss) - v(clk))
let forward = max(forward, v(xdrv.sbx) - v(vin))
let forward = max(forward, v(xdrv.sb) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.sb))
let forward = max(forward, v(xdrv.nb) - v(vin))
let forward = max(forward, v(vss) - v(xdrv.nb))
let forward = max(forward, v(vss) - v(xdrv.nb1))
let forward = max(forward, v(xdrv.hb) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.hb))
let forward = max(forward, v(xdrv.pb1) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.pb1))
let forward = max(forward, v(vneg) - v(xdrv.mbbnx))
let forward = max(forward, v(xdrv.pb2) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.pb2))
let forward = max(forward, v(xdrv.gb) - v(vin))
let forward = max(forward, v(vneg) - v(xdrv.gb))
let forward = max(forward, v(vneg) - v(xdrv.mpbnx))
let forward = max(forward, v(clkb) - v(xdrv.vdrv))
let forward = max(forward, v(vss) - v(clkb))
let forward = max(forward, v(vneg) - v(vin))
let fwd_mv = floor(1e9 * vecmax(forward) + 0.5) / 1e6

* least isolbox NWell over its p-well over the run
let margin = v(xdut.nwb) - v(xdut.bx1)
let margin = min(margin, v(xdut.nwb) - v(xdut.by1))
let margin = min(margin, v(nwc) - v(clk))
let margin = min(margin, v(nwc) - v(clkb))
let margin = min(margin, v(xdut.nwb) - v(xdut.bx2))
let margin = min(margin, v(xdut.nwb) - v(xdut.by2))
let margin = min(margin, v(xdut.nwb) - v(xdut.vd0))
let margin = min(margin, v(xdut.nwb) - v(vneg))
let margin = min(margin, v(vin) - v(vneg))
let nw_margin_mv = floor(1e9 * vecmin(margin) + 0.5) / 1e6

* the pump's own wells apart from the capacitor wells over the clocks
let pumpwell = v(xdut.nwb) - v(xdut.bx1)
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.by1))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.bx2))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.by2))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(xdut.vd0))
let pumpwell = min(pumpwell, v(xdut.nwb) - v(vneg))
let pumpwell = min(pumpwell, v(vin) - v(vneg))
let clockwell = v(nwc) - v(clk)
let clockwell = min(clockwell, v(nwc) - v(clkb))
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
echo "swing_pct = $&swing_pct"
echo "overlap_pct = $&overlap_pct"
echo "edge_us = $&edge_us"
echo "clk_low_mv = $&clk_low_mv"
echo "clk_high_mv = $&clk_high_mv"
echo "drop_mv = $&drop_mv"

* run cost, read by coldstart timing
rusage trantime accept
.endc
.end
