* own test stand-in for clk_drv and cp_dbb: hand-made clocks, driver rail and VOUT
.subckt clk_drv VIN PHI PHIB EN VNEG CLK CLKB NWC VSS
VA   CLK  0 PULSE({-lowa} {higha} {delaya} {tra} {tra} {widtha} {period})
VB   CLKB 0 PULSE({-lowb} {highb} {delayb} {trb} {trb} {widthb} {period})
VR   VIN  VDRV {drop}
RR   VDRV 0 1e6
RC   NWC  VIN 1
.ends

.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VO   VOUT 0 {vout}
.ends
