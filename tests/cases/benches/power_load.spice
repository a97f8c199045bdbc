* own test stand-in for cp_dbb: power.spice with the VIN load as a parameter
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
RVIN  VIN  VSS {rvin}
RCLK  CLK  VSS 30k
RCLKB CLKB VSS 30k
REN   EN   VSS 300k
RNEG  VNEG VSS 200k
VOUTS VOUT VSS 0.3
.ends
