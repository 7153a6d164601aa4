* The driver with one of its two sinks gone
.subckt bohx2_drv VDD VSS SP SN LOP LON NBIAS
XMKN LON NBIAS VSS VSS sg13_lv_nmos w=250u l=0.5u ng=125 m=1
.ends bohx2_drv
