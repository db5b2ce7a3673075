// noaburst controller activity on the power sequence

`timescale 1ns/1ps

module power_bench;

    logic       clk = 1'b0;
    logic       rst_n, en, we, last, burst_en;
    logic [5:0] addr;
    wire        ready, pre, wl, rd, hrd, wr;
    wire  [1:0] col;
    wire  [3:0] row, hold;

    logic [10:0] levels [0:255];
    string vectors, vcd;
    int    cycles;
    real   period, first_edge, input_delay, start, stop;

    noaburst_ctrl dut (
        .clk, .rst_n, .en, .we, .last, .burst_en, .addr,
        .ready, .pre, .wl, .rd, .hrd, .wr, .col, .row, .hold
    );

    // read the sequence
    initial begin
        if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("vcd=%s", vcd)
            || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("period=%f", period)
            || !$value$plusargs("first_edge=%f", first_edge) || !$value$plusargs("input_delay=%f", input_delay)
            || !$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop))
            $fatal(1, "power_bench: a plusarg is missing");
        $readmemb(vectors, levels, 0, cycles - 1);
        $display("power_bench: %0d cycles, activity from %0.1f to %0.1f ns", cycles, start, stop);
    end

    // clock
    initial begin
        #0.001;
        #(first_edge - 0.001);
        forever begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period / 2);
        end
    end

    // present each cycle's inputs after the edge before it
    initial begin
        #0.001;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (cycle > 0)
                #(cycle == 1 ? first_edge + input_delay - 0.001 : period);
            if ($isunknown(levels[cycle]))
                $fatal(1, "power_bench: cycle %0d has no vector", cycle);
            {rst_n, en, we, last, burst_en, addr} = levels[cycle];
        end
    end

    // record the measured window only
    initial begin
        #(start);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(stop - start);
        if ($isunknown({ready, pre, wl, rd, hrd, wr, col, row, hold}))
            $fatal(1, "power_bench: an output is unknown");
        $display("power_bench: done");
        $finish;
    end

endmodule
