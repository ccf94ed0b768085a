// Reset test of the sequencer
`timescale 1ns / 1ps

module azctl_reset_tb;

    localparam real HALF_PERIOD = 33333.0;

    logic       clk;
    logic       en;
    logic       cmp;
    logic [5:0] trim;
    logic       sense;
    logic       hold;
    logic       strobe;
    logic       ready;
    int         unknown;
    int         samples;

    azctl dut (
        .clk   (clk),
        .en    (en),
        .cmp   (cmp),
        .trim  (trim),
        .sense (sense),
        .hold  (hold),
        .strobe(strobe),
        .ready (ready)
    );

    // Count the output bits that are unknown or floating
    task automatic check(input string label);
        logic [9:0] outputs;
        outputs = {trim, sense, hold, strobe, ready};
        samples++;
        for (int i = 0; i < 10; i++)
            if ($isunknown(outputs[i])) unknown++;
        $display("sample trim0=%b trim1=%b trim2=%b trim3=%b trim4=%b trim5=%b sense=%b hold=%b strobe=%b ready=%b",
                 trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], sense, hold, strobe, ready);
        if ($isunknown(outputs))
            $display("logic_reset: %s at %0t ns: trim %b sense %b hold %b strobe %b ready %b",
                     label, $time, trim, sense, hold, strobe, ready);
    endtask

    // Run one clock period and check after each edge
    task automatic period(input string label);
        #(HALF_PERIOD) clk = 1'b1;
        #1 check(label);
        #(HALF_PERIOD) clk = 1'b0;
        #1 check(label);
    endtask

    initial begin
        // Start with every flop and input unknown
        clk = 1'bx;
        en = 1'bx;
        cmp = 1'bx;
        #10;

        // Apply the reset with the clock low
        $display("logic_reset: applying the reset");
        clk = 1'b0;
        cmp = 1'b0;
        en = 1'b0;
        #10 check("in reset");
        repeat (3) period("in reset");

        // Release and run a whole sequence with a known comparator
        $display("logic_reset: releasing the reset");
        en = 1'b1;
        for (int i = 0; i < 16; i++) begin
            cmp = i[0];
            period("after release");
        end

        // Drop EN in the middle of a second sequence
        $display("logic_reset: dropping EN mid-sequence");
        en = 1'b0;
        #10 check("in reset again");
        en = 1'b1;
        repeat (6) period("after second release");

        $display("logic_reset: %0d samples, %0d unknown output bits", samples, unknown);
        $finish;
    end

endmodule
