* drv_standby -- made by: coldstart generate
* ==============================================================================
*  drv_standby.spice -- clk_drv and cp_dbb with EN low at their DC operating point
* ==============================================================================
* EN, both phases and VNEG at 0 V, VOUT on 168 pF with 1 TOhm to 0 V. The
* pump's VIN passes a 0 V source, so that the drivers' own VIN current is
* the whole less the pump's.

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

.csparam vdd = {vdd}

VVIN  VIN  0 {vdd}
VAMP  VINP VIN 0
VEN   EN   0 0
VVNEG VNEG 0 0
VVSS  VSS  0 0
VPHI  PHI  0 0
VPHIB PHIB 0 0
RFREE VOUT 0 1e12
CLOAD VOUT 0 168p
XDRV  VIN PHI PHIB EN VNEG CLK CLKB NWC VSS clk_drv
XDUT  VINP VOUT CLK CLKB EN VNEG NWC VSS cp_dbb

* ------------------------------------------------------------------------------
*  Operating point and figures
* ------------------------------------------------------------------------------

* a ramp of VIN in 10 mV steps, each from the last, as in pump_standby
.options klu itl1=1000 itl2=1000

.control
optran 1 1 1 0 0 0
dc vvin 0 $&vdd 0.01
let last = length(v(vin)) - 1
let iin_total = -i(vvin)[last]
let iin_pump = -i(vamp)[last]
let iin_na = 1e9 * (iin_total - iin_pump)
let iin_pump_na = 1e9 * iin_pump
let clk_mv = 1000 * v(clk)[last]
let clkb_mv = 1000 * v(clkb)[last]
let nwc_mv = 1000 * v(nwc)[last]
echo "iin_na = $&iin_na"
echo "iin_pump_na = $&iin_pump_na"
echo "clk_mv = $&clk_mv"
echo "clkb_mv = $&clkb_mv"
echo "nwc_mv = $&nwc_mv"
.endc
.end
