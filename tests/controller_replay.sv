// Controller replay of a step file

`timescale 1ns/1ps

module controller_replay;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0, we = 1'b0, last = 1'b0, burst_en = 1'b1;
    logic [5:0] addr = 6'd0;
    logic       ready, pre, wl, rd, hrd, wr;
    logic [1:0] col;
    logic [3:0] row, hold;
    int         file, step_rst_n, step_en, step_we, step_last, step_burst, step_addr;
    string      path;

    noaburst_ctrl dut (.*);

    // One line a cycle: RST_N EN WE LAST BURST_EN ADDR, presented while CLK is low.
    initial begin
        if (!$value$plusargs("steps=%s", path)) $fatal(1, "no +steps=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(file, "%d %d %d %d %d %d\n", step_rst_n, step_en, step_we, step_last, step_burst, step_addr) == 6) begin
            rst_n = step_rst_n[0];
            en = step_en[0];
            we = step_we[0];
            last = step_last[0];
            burst_en = step_burst[0];
            addr = step_addr[5:0];
            #4;
            $display("%b %b %b %b %b %b %0d %b", ready, pre, wl, rd, hrd, wr, row, hold);
            #1 clk = 1'b1;
            #5 clk = 1'b0;
        end
        $finish;
    end

endmodule
