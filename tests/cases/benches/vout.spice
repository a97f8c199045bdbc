* own test stand-in for cp_dbb: VOUT rises through 500 mV at cross, then level and slope
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
BOUT VOUT VSS V = time < 1.2 * {cross} ? 0.5 * time / {cross} : {level} + {slope} * (time - {centre})
BNWB  NWB  VSS V = V(VIN)
.ends
