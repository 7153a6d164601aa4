* The driver cut off before its .ends
.subckt bohx2_drv VDD VSS SP SN LOP LON NBIAS
XMKP LOP NBIAS VSS VSS sg13_lv_nmos w=250u l=0.5u ng=125 m=1
XMKN LON NBIAS VSS VSS sg13_lv_nmos w=250u l=0.5u ng=125 m=1
