* own test stand-in for cp_dbb: resistors from VIN and VOUT, junctions that depend on VOUT
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
RIN  VIN  VSS {rin}
ROUT VOUT VSS {rout}

* J1 is forward by f_free with VOUT free and f_hold with VOUT held; M1 likewise
BJ1P J1P VSS V = V(VOUT) > 0.5 ? {f_hold} : {f_free}
VJ1N J1N VSS 0
BM1P M1P VSS V = V(VOUT) > 0.5 ? 0.3 - {m_hold} : 0.3 - {m_free}
VM1N M1N VSS 0.3
.ends
