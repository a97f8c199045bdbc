* own test stand-in for cp_dbb: a second source across VIN, so no operating point exists
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VIN2 VIN VSS 0.2
ROUT VOUT VSS 1G
VJ1P J1P VSS 0
VJ1N J1N VSS 0
VM1P M1P VSS 0
VM1N M1N VSS 0.3
.ends
