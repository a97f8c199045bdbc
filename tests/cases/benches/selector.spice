* own test stand-in for cp_dbb: NWB reaches 97% of VIN at ready, or never
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VOUTS VOUT VSS PWL(0 0 10u 0.6)
BNWB  NWB  VSS V = V(VIN) * min(1, 0.97 * time / {ready}) * {top}
.ends
