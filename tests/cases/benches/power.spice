* own test stand-in for cp_dbb: resistors on the sources, VOUT held at 0.3 V
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
RVIN  VIN  VSS 100k
RCLK  CLK  VSS 30k
RCLKB CLKB VSS 30k
REN   EN   VSS 300k
RNEG  VNEG VSS 200k
VOUTS VOUT VSS 0.3
.ends
