* own test deck: RC step, v(out) at t = RC
VIN IN 0 PWL(0 0 1n {vdd})
XRC IN OUT 0 rc_cell
.tran 1n 2u
.control
run
meas tran vrc find v(out) at=1.001u
let rc_pct = vrc / 0.3 * 100
echo "rc_pct = $&rc_pct"
.endc
.end
