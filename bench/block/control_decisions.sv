// Directed run of the controller's decision table

`timescale 1ns/1ps

module control_decisions;

    // RST_N starts low with no event, as at power-up, so only the gating of the outputs can clear them.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0, we = 1'b0, last = 1'b0, burst_en = 1'b1;
    logic [5:0] addr = 6'd0;
    logic       ready, pre, wl, rd, hrd, wr;
    logic [1:0] col;
    logic [3:0] row, hold;
    int         checks = 0, failures = 0;

    noaburst_ctrl dut (.*);

    always #5 clk = !clk;

    // Present one access while CLK is low, check the decision, then take the edge.
    task automatic access(input string name, input logic a_en, a_we, a_last, a_burst, input int a_row, a_col,
                          input logic e_ready, e_pre, e_wl, e_rd, e_hrd, e_wr, input int e_row, input logic [3:0] e_hold);
        logic [15:0] seen, wanted;
        @(negedge clk);
        en = a_en;
        we = a_we;
        last = a_last;
        burst_en = a_burst;
        addr = {a_row[3:0], a_col[1:0]};
        #4;
        seen = {ready, pre, wl, rd, hrd, wr, col, row, hold};
        wanted = {e_ready, e_pre, e_wl, e_rd, e_hrd, e_wr, a_col[1:0], e_row[3:0], e_hold};
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %-44s ready pre wl rd hrd wr col row hold: got %b %b %b %b %b %b %0d %0d %b, want %b %b %b %b %b %b %0d %0d %b",
                     name, ready, pre, wl, rd, hrd, wr, col, row, hold,
                     e_ready, e_pre, e_wl, e_rd, e_hrd, e_wr, a_col, e_row, e_hold);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    // read, write and idle with BURST_EN high
    task automatic read(input string name, input int a_row, a_col,
                        input logic e_ready, e_pre, e_wl, e_rd, e_hrd, input int e_row, input logic [3:0] e_hold);
        access(name, 1, 0, 0, 1, a_row, a_col, e_ready, e_pre, e_wl, e_rd, e_hrd, 0, e_row, e_hold);
    endtask

    task automatic hit(input string name, input int a_row, a_col, input logic e_wl, input int e_row, input logic [3:0] e_hold);
        access(name, 1, 0, 0, 1, a_row, a_col, 1, 0, e_wl, 0, 0, 0, e_row, e_hold);
    endtask

    task automatic write(input string name, input int a_row, a_col, input logic a_last,
                         input logic e_ready, e_pre, e_wl, input int e_row, input logic [3:0] e_hold);
        access(name, 1, 1, a_last, 1, a_row, a_col, e_ready, e_pre, e_wl, 0, 0, e_ready, e_row, e_hold);
    endtask

    task automatic idle(input string name, input int a_row, input logic e_wl, input int e_row, input logic [3:0] e_hold);
        access(name, 0, 0, 0, 1, a_row, 0, 1, 0, e_wl, 0, 0, 0, e_row, e_hold);
    endtask

    task automatic expect_reset(input string name);
        checks++;
        if ({ready, pre, wl, rd, hrd, wr, col, row, hold} !== 16'd0) begin
            failures++;
            $display("FAIL %-44s outputs %b", name, {ready, pre, wl, rd, hrd, wr, col, row, hold});
        end else begin
            $display("ok   %s", name);
        end
    endtask

    initial begin
        $display("control_decisions: reset from power-up");
        #2;
        expect_reset("outputs before the first edge");
        @(negedge clk);
        expect_reset("outputs after an edge in reset");
        rst_n = 1'b1;

        $display("control_decisions: random and held reads");
        idle("idle, nothing parked", 3, 0, 3, 4'b0000);
        read("random read r5 c1", 5, 1, 1, 1, 1, 1, 0, 5, 4'b0000);
        read("held read r5 c2, read age 1", 5, 2, 1, 0, 0, 0, 1, 5, 4'b0000);
        read("held read r5 c3, read age 2", 5, 3, 1, 0, 0, 0, 1, 5, 4'b0000);
        read("held read r5 c0, read age 3", 5, 0, 1, 0, 0, 0, 1, 5, 4'b0000);
        read("read r5 c2 at read age 4", 5, 2, 1, 1, 1, 1, 0, 5, 4'b0000);
        read("read of another row", 6, 2, 1, 1, 1, 1, 0, 6, 4'b0000);

        $display("control_decisions: each column sensed once");
        read("held read r6 c0", 6, 0, 1, 0, 0, 0, 1, 6, 4'b0000);
        read("r6 c2, sensed by the random read", 6, 2, 1, 1, 1, 1, 0, 6, 4'b0000);
        read("held read r6 c0 after the new pulse", 6, 0, 1, 0, 0, 0, 1, 6, 4'b0000);
        read("held read r6 c1", 6, 1, 1, 0, 0, 0, 1, 6, 4'b0000);
        read("r6 c0, sensed by a held read", 6, 0, 1, 1, 1, 1, 0, 6, 4'b0000);

        $display("control_decisions: DOUT hits");
        read("random read r3 c1", 3, 1, 1, 1, 1, 1, 0, 3, 4'b0000);
        hit("r3 c1 again is a DOUT hit", 3, 1, 0, 3, 4'b0000);
        hit("r3 c1 a third time", 3, 1, 0, 3, 4'b0000);
        read("held read r3 c2 after two hits", 3, 2, 1, 0, 0, 0, 1, 3, 4'b0000);
        read("r3 c1 after another word, read age 4", 3, 1, 1, 1, 1, 1, 0, 3, 4'b0000);
        write("write r3 c1, the word on DOUT", 3, 1, 1, 1, 1, 1, 3, 4'b0000);
        read("r3 c1 after its write, held read", 3, 1, 1, 0, 0, 0, 1, 3, 4'b0000);
        write("write r3 c3, another word", 3, 3, 1, 1, 1, 1, 3, 4'b0000);
        hit("r3 c1 after a write to another word", 3, 1, 0, 3, 4'b0000);
        access("r3 c1 with BURST_EN low is random", 1, 0, 0, 0, 3, 1, 1, 1, 1, 1, 0, 0, 3, 4'b0000);
        read("r3 c1 after a BURST_EN low read", 3, 1, 1, 1, 1, 1, 0, 3, 4'b0000);
        hit("r3 c1 hit before an idle with BURST_EN low", 3, 1, 0, 3, 4'b0000);
        access("idle with BURST_EN low", 0, 0, 0, 0, 3, 0, 1, 0, 0, 0, 0, 0, 3, 4'b0000);
        read("r3 c1 after the BURST_EN low cycle", 3, 1, 1, 1, 1, 1, 0, 3, 4'b0000);

        $display("control_decisions: four-word burst write");
        write("first park r9 c0", 9, 0, 0, 1, 1, 0, 9, 4'b0000);
        write("park r9 c1, park age 1", 9, 1, 0, 1, 0, 0, 9, 4'b0001);
        write("park r9 c2, park age 2", 9, 2, 0, 1, 0, 0, 9, 4'b0011);
        write("commit r9 c3 at park age 3", 9, 3, 0, 1, 0, 1, 9, 4'b0111);
        read("held read r9 c0 after commit", 9, 0, 1, 0, 0, 0, 1, 9, 4'b0000);
        idle("idle after commit", 9, 0, 9, 4'b0000);

        $display("control_decisions: LAST, parked reads and rewrites");
        write("first park r2 c1", 2, 1, 0, 1, 1, 0, 2, 4'b0000);
        write("commit r2 c2 with LAST", 2, 2, 1, 1, 0, 1, 2, 4'b0010);
        write("first park r4 c3", 4, 3, 0, 1, 1, 0, 4, 4'b0000);
        read("held read of parked r4 c3", 4, 3, 1, 0, 0, 0, 1, 4, 4'b1000);
        read("land and read r4 c0", 4, 0, 1, 0, 1, 1, 0, 4, 4'b1000);
        write("first park r7 c0", 7, 0, 0, 1, 1, 0, 7, 4'b0000);
        write("rewrite of parked r7 c0", 7, 0, 0, 1, 0, 0, 7, 4'b0000);
        write("park r7 c2", 7, 2, 0, 1, 0, 0, 7, 4'b0001);
        idle("idle lands r7", 3, 1, 7, 4'b0101);
        idle("idle after landing", 3, 0, 3, 4'b0000);

        $display("control_decisions: another row while words are parked");
        write("first park r8 c1", 8, 1, 0, 1, 1, 0, 8, 4'b0000);
        read("read r10 stalls on r8", 10, 2, 0, 0, 1, 0, 0, 8, 4'b0010);
        read("read r10 repeated", 10, 2, 1, 1, 1, 1, 0, 10, 4'b0000);
        write("first park r8 c1 again", 8, 1, 0, 1, 1, 0, 8, 4'b0000);
        write("write r11 stalls on r8", 11, 0, 1, 0, 0, 1, 8, 4'b0010);
        write("write r11 repeated", 11, 0, 1, 1, 1, 1, 11, 4'b0000);

        $display("control_decisions: DOUT hit while words are parked");
        read("random read r2 c3", 2, 3, 1, 1, 1, 1, 0, 2, 4'b0000);
        write("first park r8 c1", 8, 1, 0, 1, 1, 0, 8, 4'b0000);
        hit("hit of r2 c3, another row, park age 1", 2, 3, 0, 8, 4'b0010);
        idle("idle lands r8", 2, 1, 8, 4'b0010);
        read("random read r5 c3", 5, 3, 1, 1, 1, 1, 0, 5, 4'b0000);
        write("first park r5 c0", 5, 0, 0, 1, 1, 0, 5, 4'b0000);
        write("park r5 c1", 5, 1, 0, 1, 0, 0, 5, 4'b0001);
        write("park r5 c2", 5, 2, 0, 1, 0, 0, 5, 4'b0011);
        hit("hit of r5 c3 at park age 3 lands", 5, 3, 1, 5, 4'b0111);
        idle("idle after the landing", 5, 0, 5, 4'b0000);
        hit("r5 c3 still a hit", 5, 3, 0, 5, 4'b0000);
        read("held read r5 c0 of the landed row", 5, 0, 1, 0, 0, 0, 1, 5, 4'b0000);
        write("first park r9 c0", 9, 0, 0, 1, 1, 0, 9, 4'b0000);
        read("held read of parked r9 c0", 9, 0, 1, 0, 0, 0, 1, 9, 4'b0001);
        write("park r9 c1", 9, 1, 0, 1, 0, 0, 9, 4'b0001);
        hit("hit of parked r9 c0 at park age 3 lands", 9, 0, 1, 9, 4'b0011);
        write("first park r10 c0", 10, 0, 0, 1, 1, 0, 10, 4'b0000);
        hit("hit of r9 c0 in another row, park age 1", 9, 0, 0, 10, 4'b0001);
        hit("hit of r9 c0, park age 2", 9, 0, 0, 10, 4'b0001);
        hit("hit of r9 c0 at park age 3 lands r10", 9, 0, 1, 10, 4'b0001);

        $display("control_decisions: park age 3");
        write("first park r11 c0", 11, 0, 0, 1, 1, 0, 11, 4'b0000);
        write("park r11 c1", 11, 1, 0, 1, 0, 0, 11, 4'b0001);
        write("park r11 c2", 11, 2, 0, 1, 0, 0, 11, 4'b0011);
        read("read of parked c0 at park age 3 stalls", 11, 0, 0, 0, 1, 0, 0, 11, 4'b0111);
        read("read r11 c0 repeated, held", 11, 0, 1, 0, 0, 0, 1, 11, 4'b0000);
        write("first park r12 c0", 12, 0, 0, 1, 1, 0, 12, 4'b0000);
        read("held read of parked r12 c0", 12, 0, 1, 0, 0, 0, 1, 12, 4'b0001);
        read("read r12 c1 lands and reads", 12, 1, 1, 0, 1, 1, 0, 12, 4'b0001);
        write("first park r12 c2", 12, 2, 0, 1, 1, 0, 12, 4'b0000);
        write("park r12 c0", 12, 0, 0, 1, 0, 0, 12, 4'b0100);
        read("held read of parked r12 c0", 12, 0, 1, 0, 0, 0, 1, 12, 4'b0101);
        read("read r12 c3 at park age 3", 12, 3, 1, 0, 1, 1, 0, 12, 4'b0101);
        write("first park r14 c1", 14, 1, 0, 1, 1, 0, 14, 4'b0000);
        write("commit r14 c3 with LAST at park age 2", 14, 3, 1, 1, 0, 1, 14, 4'b0010);

        $display("control_decisions: BURST_EN low");
        write("first park r13 c0", 13, 0, 0, 1, 1, 0, 13, 4'b0000);
        access("write with BURST_EN low stalls", 1, 1, 0, 0, 13, 1, 0, 0, 1, 0, 0, 0, 13, 4'b0001);
        access("write with BURST_EN low repeated", 1, 1, 0, 0, 13, 1, 1, 1, 1, 0, 0, 1, 13, 4'b0000);
        access("read with BURST_EN low", 1, 0, 0, 0, 13, 1, 1, 1, 1, 1, 0, 0, 13, 4'b0000);
        access("same read with BURST_EN low", 1, 0, 0, 0, 13, 1, 1, 1, 1, 1, 0, 0, 13, 4'b0000);
        write("first park r14 c2", 14, 2, 0, 1, 1, 0, 14, 4'b0000);
        access("read with BURST_EN low stalls", 1, 0, 0, 0, 14, 0, 0, 0, 1, 0, 0, 0, 14, 4'b0100);
        access("read with BURST_EN low repeated", 1, 0, 0, 0, 14, 0, 1, 1, 1, 1, 0, 0, 14, 4'b0000);
        write("first park r14 c2 again", 14, 2, 0, 1, 1, 0, 14, 4'b0000);
        access("idle with BURST_EN low lands", 0, 0, 0, 0, 5, 0, 1, 0, 1, 0, 0, 0, 14, 4'b0100);
        read("read r14 c2 after the close", 14, 2, 1, 1, 1, 1, 0, 14, 4'b0000);

        $display("control_decisions: reset with words parked");
        write("first park r15 c3", 15, 3, 0, 1, 1, 0, 15, 4'b0000);
        @(negedge clk);
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        expect_reset("outputs in reset");
        #1 rst_n = 1'b1;
        read("read r15 c3 after reset", 15, 3, 1, 1, 1, 1, 0, 15, 4'b0000);
        hit("r15 c3 again is a hit", 15, 3, 0, 15, 4'b0000);
        @(negedge clk);
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        expect_reset("outputs in a second reset");
        #1 rst_n = 1'b1;
        read("r15 c3 after reset is no hit", 15, 3, 1, 1, 1, 1, 0, 15, 4'b0000);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
