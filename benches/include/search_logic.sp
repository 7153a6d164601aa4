* search logic in d_cosim, seen through bridges with real thresholds and edges

aread [cmpq_logic cmpi_logic por_logic EN CLK] [d_cmpq d_cmpi d_por d_en d_clk] logic_in
.model logic_in adc_bridge(in_low={0.3*vdd_det} in_high={0.7*vdd_det} rise_delay=20p fall_delay=20p)
asearch [d_cmpq d_cmpi d_por d_en d_clk] [d_azl d_az d_done d_det d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] search
* clock to output 305 ps, a flop's at the slow corner; with the bridge's 20 ps the codes move 325 ps after the
* clock crosses, half a 10 ps step off the time grid, since an output event that falls within rounding of a
* time point stops the transient (time step too small, seen at a 1 ns delay)
.model search d_cosim(simulation="$ROOT/build/logic/bohx2_cal_cosim.so" delay=0.305n)
adrive [d_azl d_az d_done d_det d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+ [azl_in az_in done_in det_en_in p6_in p5_in p4_in p3_in p2_in p1_in p0_in g7_in g6_in g5_in g4_in g3_in g2_in g1_in g0_in] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_det} t_rise=150p t_fall=150p)
xbdone DONE done_in VDDD VSSD sg13g2_buf_1
Rdone DONE 0 1meg

* these 'A' devices would cut the truncation tolerance to 1; keep the 7 of every other bench
.control
set xtrtol=7
.endc
