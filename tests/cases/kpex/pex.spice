* own test case in the form of a klayout-pex 2.5D netlist
.SUBCKT cell BX NWB OUT IN X CLK VSS
X$1 BX NWB VSS isolbox w=1.31e-05 l=1.119e-05
X$2 OUT X IN BX sg13_lv_nmos w=5e-06 l=1e-06 as=1.7e-12 ad=9.5e-13 ps=1.068e-05
+ pd=5.38e-06
Cext_1 \$I7 NWB 2f
Cext_2 \$I7 VSS 1f
Cext_3 BX VSS 3f
Cext_4 BX VSS 4f
Cext_5 X CLK 152f
Cext_6 OUT VSS 0.5f
.ENDS cell
