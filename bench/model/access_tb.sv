// model read access testbench

`timescale 1ns/1ps

module access_tb;

    logic       clk = 1'b0;
    logic       rst_n, en, we, last, burst_en;
    logic [5:0] addr;
    logic [3:0] din;
    logic [2:0] trim;
    wire  [3:0] dout;
    wire        ready;

    noaburst_model dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .LAST(last), .BURST_EN(burst_en),
        .ADDR(addr), .DIN(din), .TRIM(trim), .DOUT(dout), .READY(ready)
    );

    // stimulus, one line a cycle
    localparam int MAX_CYCLES = 256;
    logic [15:0] inputs [0:MAX_CYCLES-1];
    logic        measured [0:MAX_CYCLES-1];
    int          cycles = 0;
    real         period_ns, first_edge_ns, input_delay_ns;

    // Read the vectors that tests/cases/stimulus.py typed out: the pins in its INPUT_PINS order.
    task automatic load(input string path);
        integer file, count, index, row;
        integer levels [0:14];
        integer words [0:3];
        reg [8*400:1] line;
        reg [8*20:1] key;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "access_tb: cannot open %s", path);
        while (!$feof(file)) begin
            line = 0;
            count = $fgets(line, file);
            if (count > 0 && line[8*count -: 8] != "#") begin
                count = $sscanf(line, "%s", key);
                if (key == "period_ns") count = $sscanf(line, "%s %f", key, period_ns);
                else if (key == "first_edge_ns") count = $sscanf(line, "%s %f", key, first_edge_ns);
                else if (key == "input_delay_ns") count = $sscanf(line, "%s %f", key, input_delay_ns);
                else if (key == "cells") begin
                    count = $sscanf(line, "%s %d %h %h %h %h", key, row, words[0], words[1], words[2], words[3]);
                    if (count != 6) $fatal(1, "access_tb: bad cells line in %s", path);
                    for (int w = 0; w < 4; w++)
                        for (int b = 0; b < 4; b++)
                            dut.cells[row][4 * b + w] = words[w][b];
                end else if (key == "cycle") begin
                    count = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", key, index,
                                    levels[0], levels[1], levels[2], levels[3], levels[4], levels[5], levels[6],
                                    levels[7], levels[8], levels[9], levels[10], levels[11], levels[12], levels[13], levels[14]);
                    if (count != 17 || index != cycles) $fatal(1, "access_tb: bad cycle line in %s", path);
                    for (int pin = 0; pin < 15; pin++) inputs[index][pin] = levels[pin][0];
                    measured[index] = 1'b0;
                    cycles = cycles + 1;
                end else if (key == "measure") begin
                    count = $sscanf(line, "%s %d", key, index);
                    if (count != 2 || index >= cycles) $fatal(1, "access_tb: bad measure line in %s", path);
                    measured[index] = 1'b1;
                end else if (count > 0) $fatal(1, "access_tb: unknown line '%0s' in %s", line, path);
            end
        end
        $fclose(file);
        if (cycles == 0 || period_ns <= 0.0) $fatal(1, "access_tb: no cycles in %s", path);
    endtask

    // present cycle k's levels, as the host drives its pins
    task automatic present(input int index);
        rst_n    = inputs[index][0];
        en       = inputs[index][1];
        we       = inputs[index][2];
        last     = inputs[index][3];
        burst_en = inputs[index][4];
        addr     = inputs[index][10:5];
        din      = inputs[index][14:11];
    endtask

    // clock, first edge at first_edge_ns
    initial begin
        #(first_edge_ns);
        forever begin
            clk = 1'b1;
            #(period_ns / 2);
            clk = 1'b0;
            #(period_ns / 2);
        end
    end

    // slowest DOUT change after each measured edge
    real edge_ns, tcq_ns;
    int  changes = 0;
    int  current = -1;
    always @(dout) begin
        if (current >= 0 && measured[current]) begin
            if ($realtime - edge_ns > tcq_ns) tcq_ns = $realtime - edge_ns;
            changes = changes + 1;
        end
    end

    initial begin
        string path;
        int trim_code;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "access_tb: no +vectors=FILE");
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "access_tb: no +trim=CODE");
        period_ns = 0.0;
        first_edge_ns = 0.0;
        input_delay_ns = 0.0;
        tcq_ns = 0.0;
        trim = trim_code[2:0];
        load(path);

        // Cycle k's levels are on the pins from input_delay_ns after edge k - 1.
        present(0);
        for (int index = 0; index < cycles; index++) begin
            @(posedge clk);
            edge_ns = $realtime;
            current = index;
            #(input_delay_ns);
            if (index + 1 < cycles) present(index + 1);
        end
        @(posedge clk);
        if (changes == 0) $fatal(1, "access_tb: DOUT never changed in a measured cycle");
        $display("model_tcq_ns = %0.4f", tcq_ns);
        $display("dout_changes = %0d", changes);
        $finish;
    end

endmodule
