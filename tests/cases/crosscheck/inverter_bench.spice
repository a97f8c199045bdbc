* own test deck: inverter into a MIM load, and one held at half supply
.param period = 40u
.param edge   = 20n
VVDD  VDD  0 {vdd}
VVDDM VDDM 0 {vdd}
VVSS  VSS  0 0
VA    A    0 PULSE(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
VM    M    0 {vdd/2}
XINV  A Y VDD VSS inverter
XMID  M YM VDDM VSS inverter
XCL   Y VSS cap_cmim w=5.0u l=5.0u m=1
.tran 5n 40u
.control
op
let idd_mid_pa = -i(vvddm) * 1e12
let vmid_mv = v(ym) * 1000
echo "idd_mid_pa = $&idd_mid_pa"
echo "vmid_mv = $&vmid_mv"
tran 5n 40u
let half = v(vdd)[0] / 2
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let tphl_ns = tphl * 1e9
let tplh_ns = tplh * 1e9
echo "tphl_ns = $&tphl_ns"
echo "tplh_ns = $&tplh_ns"
.endc
.end
