* own test stand-in for cp_dbb: VOUT fed from 1 V through 100 kOhm
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VONE  ONE  VSS 1
RFEED ONE  VOUT 100k
RVIN  VIN  VSS 100k
BNWB  NWB  VSS V = V(VIN)
.ends
