* own test cell: inverter of kit low-voltage devices
.subckt inverter A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends
