* own test netlist: 1 kOhm and 1 nF
.subckt rc_cell IN OUT GND
R1 IN OUT 1k
C1 OUT GND 1n
.ends
