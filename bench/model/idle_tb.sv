// model long-idle testbench

`timescale 1ns/1ps

module idle_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0, en = 1'b0, we = 1'b0, last = 1'b0, burst_en = 1'b1;
    logic [5:0] addr = '0;
    logic [3:0] din = '0;
    logic [2:0] trim;
    wire  [3:0] dout;
    wire        ready;

    noaburst_model dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .LAST(last), .BURST_EN(burst_en),
        .ADDR(addr), .DIN(din), .TRIM(trim), .DOUT(dout), .READY(ready)
    );

    localparam int ROW = 5;

    logic [3:0] memory [0:63];
    int failures = 0;
    int checks = 0;
    int idle_cycles;

    always #5 clk = ~clk;

    // present one access 2 ns after the edge, as the host does
    task automatic access(input logic enable, input logic write, input logic last_word, input int row, input int word,
                          input logic [3:0] data);
        @(posedge clk);
        #2;
        en = enable;
        we = write;
        last = last_word;
        addr = {row[3:0], word[1:0]};
        din = data;
    endtask

    // Read a word and compare DOUT just before the edge after the one that takes it.
    task automatic read_check(input int row, input int word);
        access(1'b1, 1'b0, 1'b1, row, word, 4'h0);
        @(posedge clk);
        if (!ready) $fatal(1, "idle_tb: READY low on a read with nothing parked");
        #2;
        en = 1'b0;
        @(negedge clk);
        #4;
        checks = checks + 1;
        if (dout !== memory[4 * row + word]) begin
            failures = failures + 1;
            $display("idle_tb: row %0d word %0d read %b, expected %h", row, word, dout, memory[4 * row + word]);
        end
    endtask

    initial begin
        int trim_code, seed;
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "idle_tb: no +trim=CODE");
        if (!$value$plusargs("idle_cycles=%d", idle_cycles)) $fatal(1, "idle_tb: no +idle_cycles=N");
        trim = trim_code[2:0];
        seed = 7;

        // fill the array
        for (int address = 0; address < 64; address++) begin
            memory[address] = $random(seed);
            for (int b = 0; b < 4; b++)
                dut.cells[address / 4][4 * b + address % 4] = memory[address][b];
        end
        #7 rst_n = 1'b1;

        // open the row with a read, idle, then read every word of it
        read_check(ROW, 0);
        repeat (idle_cycles) access(1'b0, 1'b0, 1'b0, 0, 0, 4'h0);
        for (int word = 0; word < 4; word++) read_check(ROW, (word + 1) % 4);

        // park two words, idle, then read the row back
        memory[4 * ROW + 1] = 4'ha;
        memory[4 * ROW + 2] = 4'h5;
        access(1'b1, 1'b1, 1'b0, ROW, 1, 4'ha);
        access(1'b1, 1'b1, 1'b0, ROW, 2, 4'h5);
        repeat (idle_cycles) access(1'b0, 1'b0, 1'b0, 0, 0, 4'h0);
        for (int word = 0; word < 4; word++) read_check(ROW, word);

        $display("idle_tb: %0d idle cycles, %0d reads checked", idle_cycles, checks);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
