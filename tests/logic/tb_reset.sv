// Reset test of the search logic

`timescale 1ns / 1ps

module tb_reset;

    localparam real HALF_NS = 12.5;
    localparam int DONE_LIMIT = 35;
    localparam int AZ_CYCLES = 4;
    localparam int AZL_CYCLES = 4;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic en = 1'b1;
    logic por_n;
    logic cmp_i;
    logic cmp_q;
    logic [7:0] gain;
    logic [6:0] phase;
    logic det_en;
    logic az;
    logic azl;
    logic done;

    int unknowns = 0;
    int errors = 0;
    int target_gain = 150;
    int target_phase = 40;

    bohx2_cal dut (.*);

    always #(HALF_NS) if (clock_on) clk = ~clk;

    // Comparators fire on each falling edge and hold their decision. The preamps read the change since
    // a live auto-zero, or the reading itself after a parked one; the axes are the gain and phase codes,
    // with their zero half a code above the target.
    int seed = 7;
    int stored_i;
    int stored_q;
    logic live = 1'b0;
    logic zeroed = 1'b0;

    initial begin
        cmp_i = 1'($urandom(seed));
        cmp_q = 1'($urandom);
    end

    always @(negedge clk) begin
        int reading_i;
        int reading_q;
        reading_i = 2 * int'(gain) - 2 * target_gain - 1;
        reading_q = 2 * int'(phase) - 2 * target_phase - 1;
        #1;
        if (det_en !== 1'b1) begin
            zeroed = 1'b0;
        end else if (az === 1'b1 || azl === 1'b1) begin
            zeroed = 1'b1;
            live = azl;
            stored_i = reading_i;
            stored_q = reading_q;
            cmp_i = 1'($urandom);
            cmp_q = 1'($urandom);
        end else if (!zeroed) begin
            cmp_i = 1'($urandom);
            cmp_q = 1'($urandom);
        end else if (live) begin
            cmp_i = reading_i > stored_i;
            cmp_q = reading_q > stored_q;
        end else begin
            cmp_i = reading_i > 0;
            cmp_q = reading_q > 0;
        end
    end

    function automatic int count_unknown(input logic [18:0] value);
        count_unknown = 0;
        for (int bit_index = 0; bit_index < 19; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count_unknown++;
    endfunction

    task automatic check_unknown(input string where);
        int found;
        found = count_unknown({azl, az, done, det_en, phase, gain});
        if (found > 0) begin
            $display("unknown: %0d output bits at %s (t = %0t)", found, where, $time);
            unknowns += found;
        end
    endtask

    task automatic expect_cleared(input string where);
        check_unknown(where);
        if (gain !== 8'd128 || phase !== 7'd64 || det_en !== 1'b0 || az !== 1'b0 || azl !== 1'b0
                || done !== 1'b0) begin
            $display("error: %s: gain %0d phase %0d det_en %b az %b azl %b done %b, expected mid code and idle",
                     where, gain, phase, det_en, az, azl, done);
            errors++;
        end
    endtask

    // Run one calibration from the release of the clear, sampling every falling edge
    task automatic calibrate(input string where);
        int cycles;
        int az_cycles;
        int azl_cycles;
        cycles = 0;
        az_cycles = 0;
        azl_cycles = 0;
        while (cycles < 3 * DONE_LIMIT && done !== 1'b1) begin
            @(negedge clk);
            cycles++;
            check_unknown(where);
            if (cycles == 1 && det_en !== 1'b1) begin
                $display("error: %s: det_en not high after the first edge", where);
                errors++;
            end
            if (azl === 1'b1) begin
                azl_cycles++;
                if (det_en !== 1'b1 || az === 1'b1) begin
                    $display("error: %s: azl high with the detector off or with az", where);
                    errors++;
                end
            end
            if (az === 1'b1) begin
                az_cycles++;
                if (det_en !== 1'b1) begin
                    $display("error: %s: az high with the detector off", where);
                    errors++;
                end
                if (gain !== 8'd128 || phase !== 7'd64) begin
                    $display("error: %s: code moved during the auto-zero", where);
                    errors++;
                end
            end
        end
        $display("%s: done after %0d cycles, auto-zero %0d cycles, live auto-zero %0d cycles, gain %0d phase %0d",
                 where, cycles, az_cycles, azl_cycles, gain, phase);
        if (azl_cycles != AZL_CYCLES) begin
            $display("error: %s: live auto-zero lasted %0d cycles, expected %0d", where, azl_cycles, AZL_CYCLES);
            errors++;
        end
        if (az_cycles != AZ_CYCLES) begin
            $display("error: %s: auto-zero lasted %0d cycles, expected %0d", where, az_cycles, AZ_CYCLES);
            errors++;
        end
        if (done !== 1'b1 || cycles > DONE_LIMIT) begin
            $display("error: %s: done not within %0d cycles", where, DONE_LIMIT);
            errors++;
        end
        if (gain < target_gain || gain > target_gain + 1 || phase < target_phase || phase > target_phase + 1) begin
            $display("error: %s: code %0d/%0d is not next to the target %0d/%0d",
                     where, gain, phase, target_gain, target_phase);
            errors++;
        end

        // Hold the code with the detector off
        repeat (10) begin
            @(negedge clk);
            check_unknown({where, " hold"});
            if (done !== 1'b1 || det_en !== 1'b0 || az !== 1'b0 || azl !== 1'b0) begin
                $display("error: %s: hold lost (done %b det_en %b az %b azl %b)", where, done, det_en, az, azl);
                errors++;
            end
        end
    endtask

    initial begin
        // Power up with en high and no clock. por_n starts unknown for 1 ns, as
        // the bias block output is while its supply ramps, because a variable
        // already 0 at time zero gives the asynchronous clear no edge to act on.
        por_n = 1'bx;
        #1;
        por_n = 1'b0;
        #39;
        expect_cleared("por_n low, no clock");
        por_n = 1'b1;
        #100;
        expect_cleared("por_n high, no clock");

        // Start the clock under reset, then release it between edges
        por_n = 1'b0;
        #10;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        expect_cleared("por_n low, clock running");
        @(negedge clk);
        por_n = 1'b1;
        calibrate("power-up");

        // Drop en in the middle of a calibration, then calibrate again
        en = 1'b0;
        #3;
        expect_cleared("en low after done");
        target_gain = 20;
        target_phase = 110;
        @(negedge clk);
        en = 1'b1;
        repeat (12) @(negedge clk);
        #5;
        en = 1'b0;
        #1;
        expect_cleared("en low while calibrating");
        @(negedge clk);
        en = 1'b1;
        calibrate("second enable");

        // Glitch por_n after done
        #3;
        por_n = 1'b0;
        #2;
        expect_cleared("por_n glitch");
        por_n = 1'b1;
        target_gain = 250;
        target_phase = 3;
        calibrate("after por_n glitch");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_errors = %0d", errors);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #20us;
        $display("error: timeout");
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_errors = %0d", errors + 1);
        $finish;
    end

endmodule
