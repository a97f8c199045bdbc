* own test stand-in for clk_drv and cp_dbb: the phases, VNEG and VIN into known loads
.subckt clk_drv VIN PHI PHIB EN VNEG CLK CLKB NWC VSS
R1   PHI  0 {rphi}
R2   PHIB 0 {rphi}
R3   VNEG 0 {rneg}
R4   VIN  0 {rvin}
VA   CLK  0 PULSE(0 0.3 0 1u 1u 1.5u 5u)
VB   CLKB 0 PULSE(0 0.3 2.5u 1u 1u 1.5u 5u)
VR   VIN  VDRV 0
RR   VDRV 0 1e6
RC   NWC  VIN 1
.ends

.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VO   VOUT 0 {vout}
.ends
