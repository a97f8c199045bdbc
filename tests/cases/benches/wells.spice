* own test stand-in for cp_dbb: junctions J1 to J4 and well pairs M1 to M3
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
VOUTS VOUT VSS 0.5

* J1 peaks at 3 us, J2 is forward all the time, J3 holds its peak for the first
* 0.5 us, J4 is reversed
VJ1P J1P VSS PWL(0 0 2u 0 3u {f1} 4u 0)
VJ1N J1N VSS 0
VJ2P J2P VSS 0.3
VJ2N J2N VSS 0
VJ3P J3P VSS PWL(0 {f3} 0.5u {f3} 1u 0)
VJ3N J3N VSS 0
VJ4P J4P VSS 0
VJ4N J4N VSS 0.5

* M1 dips to m1 at 6 us, M2 holds 100 mV, M3 holds 400 mV
VM1N M1N VSS 0.3
VM1P M1P VSS PWL(0 0 5u 0 6u {0.3 - m1} 7u 0)
VM2N M2N VSS 0.3
VM2P M2P VSS 0.2
VM3N M3N VSS 0.4
VM3P M3P VSS 0
.ends
