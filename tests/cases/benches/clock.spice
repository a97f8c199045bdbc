* own test stand-in for cp_dbb: VOUT is twice CLK, SUM is CLK plus CLKB
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
BOUT VOUT VSS V = 2 * V(CLK)
BSUM SUM  VSS V = V(CLK) + V(CLKB)
BNWB  NWB  VSS V = V(VIN)
.ends
