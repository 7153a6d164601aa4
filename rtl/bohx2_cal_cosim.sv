// bohx2_cal wrapper for d_cosim

// The ngspice Verilator shim lists vector bits MSB first, so the d_cosim
// instance names its digital nodes in this order:
//   inputs  [cmp_q cmp_i por_n en clk]
//   outputs [azl az done det_en phase6 .. phase0 gain7 .. gain0]
module bohx2_cal_cosim (
    input  logic [4:0]  din,
    output logic [18:0] dout
);

    logic [7:0] gain;
    logic [6:0] phase;
    logic det_en;
    logic az;
    logic azl;
    logic done;

    bohx2_cal search (
        .clk   (din[0]),
        .en    (din[1]),
        .por_n (din[2]),
        .cmp_i (din[3]),
        .cmp_q (din[4]),
        .gain  (gain),
        .phase (phase),
        .det_en(det_en),
        .az    (az),
        .azl   (azl),
        .done  (done)
    );

    assign dout = {azl, az, done, det_en, phase, gain};

endmodule
