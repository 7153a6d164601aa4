* bohx2 top level

.subckt bohx2 VDD VSS VDDD VSSD RFIN LOP LON CLK EN POR_N CMPI CMPQ DET_EN AZ AZL
+ G0 G1 G2 G3 G4 G5 G6 G7 P0 P1 P2 P3 P4 P5 P6

* bias, match, rectifier core, driver
xbias VDD VSS VDDD VSSD EN POR_N NBIAS PBIAS IDET bohx2_bias
xmatch VDD VSS EN RFIN V1 NBIAS bohx2_match
xcore VDD VSS V1 SP SN NBIAS PBIAS G0 G1 G2 G3 G4 G5 G6 G7 P0 P1 P2 P3 P4 P5 P6 bohx2_core
xdrv VDD VSS SP SN LOP LON NBIAS bohx2_drv

* residue detector
xdet VDDD VSSD V1 SP SN CLK DET_EN AZ AZL IDET CMPI CMPQ bohx2_det

.ends bohx2
