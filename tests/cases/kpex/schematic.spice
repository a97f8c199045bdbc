* own test case: schematic side of the kpex case
.subckt cell IN OUT CLK NWB VSS
XMN OUT X IN BX sg13_lv_nmos w=5u l=1u ng=1 m=1
XC1 X CLK cap_cmim w=10u l=10u m=1
.ends
