* The headroom test cells with a neutralization capacitor from the coupled gate to the output
.subckt pair VDD VSS IN OUT BIAS
XMT TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMS OUT IN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP OUT BIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XCC IN GATE cap_cmim w=10u l=10u m=1
XCN GATE OUT cap_cmim w=2u l=2u m=1
XRB GATE BIAS VSS rppd w=1u
+ l=10u m=1 b=0
.ends pair

.subckt top VDD VSS A B
xleft VDD VSS A LEFT NB pair
xright VDD 0 B RIGHT NB pair
.ends top

xdut VDD VSS IN_A IN_B top
