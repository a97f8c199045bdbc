* own test stand-in for cp_dbb: VOUT, VIN current and a junction timed from EN
.subckt cp_dbb VIN VOUT CLK CLKB EN VNEG NWC VSS
* VOUT holds v0 until t_off, decays with 84 us scaled by hold over the EN-low
* window, and rises at slope after t_on
BOUT VOUT VSS V = time < {t_off} ? {v0} : (time < {t_on} ? {v0} * (1 + ({hold} - 1) * (time - {t_off}) / ({t_on} - {t_off})) * exp(-(time - {t_off}) / 84u) : {v0} * {hold} * exp(-({t_on} - {t_off}) / 84u) + {slope} * (time - {t_on}))

* VIN current iin over the whole EN-low window
BIN VIN VSS I = time > {t_off} && time < {t_on} ? {iin} : 0

* J1 is forward by f_before before t_off and by f_after after it; M1 likewise
BJ1P J1P VSS V = time < {t_off} ? {f_before} : {f_after}
VJ1N J1N VSS 0
BM1P M1P VSS V = time < {t_off} ? 0.3 - {m_before} : 0.3 - {m_after}
VM1N M1N VSS 0.3
.ends
