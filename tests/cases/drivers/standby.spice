* own test stand-in for clk_drv and cp_dbb: known VIN currents, clocks at 0 V
.subckt clk_drv VIN PHI PHIB EN VNEG CLK CLKB NWC VSS
ID   VIN 0 {idrv}
RA   CLK 0 1k
RB   CLKB 0 1k
RC   NWC VIN 1
.ends

.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
IP   VIN 0 {ipump}
.ends
