// noaburst controller reset test

`timescale 1ns/1ps

module reset_tb;

    // RST_N is low from time zero with no edge on it, as at power-up
    logic       clk = 1'b0, rst_n = 1'b0;
    logic       en = 1'b0, we = 1'b0, last = 1'b0, burst_en = 1'b1;
    logic [5:0] addr = 6'd0;
    logic       ready, pre, wl, rd, hrd, wr;
    logic [1:0] col;
    logic [3:0] row, hold;

    int unknown = 0, samples = 0, printed = 0;
    int seed = 7, cycles = 4000;

    noaburst_ctrl dut (.*);

    // count X and Z bits over every output
    task automatic sample(input string phase);
        logic [15:0] outputs;
        int          found;
        outputs = {ready, pre, wl, rd, hrd, wr, col, row, hold};
        found = 0;
        for (int index = 0; index < 16; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        samples++;
        unknown += found;
        if (found > 0 && printed < 20) begin
            printed++;
            $display("reset test: %0d unknown bits at %.1f ns, %s: ready %b pre %b wl %b rd %b hrd %b wr %b col %b row %b hold %b",
                     found, $realtime, phase, ready, pre, wl, rd, hrd, wr, col, row, hold);
        end
    endtask

    function automatic int roll(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic random_inputs();
        en       = roll(100) < 85;
        we       = roll(100) < 40;
        last     = roll(100) < 30;
        burst_en = roll(100) >= 5;
        addr     = roll(100) < 70 ? {addr[5:2], 2'(roll(4))} : 6'(roll(64));
    endtask

    // one cycle: inputs 2 ns after the edge, samples after the edge, after the inputs and before the next edge
    task automatic clock_cycle(input string phase, input logic reset_level);
        #1 sample(phase);
        #1;
        random_inputs();
        rst_n = reset_level;
        #1 sample(phase);
        #2 clk = 1'b0;
        #4.5 sample(phase);
        #0.5 clk = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        $display("reset test: seed %0d, %0d cycles after the release", seed, cycles);

        // reset held from power-up, no clock edge, inputs known and changing
        $display("reset test: RST_N low from time zero, CLK low");
        for (int step = 0; step < 50; step++) begin
            #1 sample("reset before any edge");
            if (step % 5 == 4) random_inputs();
        end

        // clocked with the reset held
        $display("reset test: clocked with RST_N low");
        #5 clk = 1'b1;
        for (int step = 0; step < 10; step++) clock_cycle("clocked reset", 1'b0);

        // clocked random traffic with a short reset now and then
        $display("reset test: clocked random traffic after the release");
        for (int step = 0; step < cycles; step++) clock_cycle("traffic", roll(1000) >= 5);

        $display("reset test: %0d samples of 16 output bits", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
