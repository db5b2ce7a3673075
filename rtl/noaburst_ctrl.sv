// noaburst burst controller

`timescale 1ns/1ps

module noaburst_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic       last,
    input  logic       burst_en,
    input  logic [5:0] addr,
    output logic       ready,
    output logic       pre,
    output logic       wl,
    output logic       rd,
    output logic       hrd,
    output logic       wr,
    output logic [1:0] col,
    output logic [3:0] row,
    output logic [3:0] hold
);

    // row state
    logic       open_valid;
    logic [3:0] open_row;
    logic [3:0] held;
    logic [3:0] parked;
    logic [2:0] read_age;
    logic [1:0] park_age;

    // word on DOUT
    logic       dout_valid;
    logic [5:0] dout_addr;

    // access terms
    logic [3:0] row_in;
    logic [1:0] col_in;
    logic       same, any, pc, hc, age3, commit, hit;

    assign row_in = addr[5:2];
    assign col_in = addr[1:0];
    assign same   = open_valid && open_row == row_in;
    assign any    = |parked;
    assign pc     = parked[col_in];
    assign hc     = held[col_in] && read_age <= 3'd3;
    assign age3   = park_age == 2'd3;
    assign commit = !burst_en || last || (any && age3);
    assign hit    = burst_en && en && !we && dout_valid && dout_addr == addr;

    // decision for the coming edge, first match wins
    always_comb begin
        ready = 1'b1;
        pre   = 1'b0;
        wl    = 1'b0;
        rd    = 1'b0;
        hrd   = 1'b0;
        wr    = 1'b0;
        row   = any ? open_row : row_in;
        col   = col_in;

        if (!rst_n) begin
            ready = 1'b0;
            row   = 4'd0;
            col   = 2'd0;
        end else if (!en) begin
            if (any) begin
                wl  = 1'b1;
                row = open_row;
            end
        end else if (hit) begin
            // DOUT already holds the word, but the park age runs on.
            if (any && age3) begin
                wl  = 1'b1;
                row = open_row;
            end
        end else if (any && (!burst_en || !same)) begin
            ready = 1'b0;
            wl    = 1'b1;
            row   = open_row;
        end else if (!we) begin
            if (any && age3 && pc) begin
                ready = 1'b0;
                wl    = 1'b1;
                row   = open_row;
            end else if (any && age3) begin
                wl  = 1'b1;
                rd  = 1'b1;
                row = open_row;
            end else if (burst_en && same && (pc || hc)) begin
                hrd = 1'b1;
            end else if (any) begin
                wl  = 1'b1;
                rd  = 1'b1;
                row = open_row;
            end else begin
                pre = 1'b1;
                wl  = 1'b1;
                rd  = 1'b1;
                row = row_in;
            end
        end else begin
            wr = 1'b1;
            if (!commit && any) begin
                row = open_row;
            end else if (!commit) begin
                pre = 1'b1;
                row = row_in;
            end else if (any) begin
                wl  = 1'b1;
                row = open_row;
            end else begin
                pre = 1'b1;
                wl  = 1'b1;
                row = row_in;
            end
        end
    end

    // keeper hold, dropped for the rewrite of a parked word
    // The reset gates it because the parked bits are unknown until the first edge after power-up.
    always_comb begin
        for (int w = 0; w < 4; w++)
            hold[w] = rst_n && parked[w] && !(en && we && ready && col_in == w);
    end

    // carry out the decision at the edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open_valid <= 1'b0;
            open_row   <= 4'd0;
            held       <= 4'd0;
            parked     <= 4'd0;
            read_age   <= 3'd4;
            park_age   <= 2'd0;
        end else if (!burst_en) begin
            open_valid <= 1'b0;
            held       <= 4'd0;
            parked     <= 4'd0;
            read_age   <= 3'd4;
            park_age   <= 2'd0;
        end else if (wl) begin
            // A read pulse senses its own column, which is then no longer held.
            open_valid <= 1'b1;
            open_row   <= row;
            held       <= rd ? ~(4'b0001 << col) : 4'b1111;
            parked     <= 4'd0;
            read_age   <= 3'd1;
            park_age   <= 2'd0;
        end else if (wr) begin
            parked[col] <= 1'b1;
            if (!any) begin
                open_valid <= 1'b1;
                open_row   <= row_in;
                held       <= 4'd0;
                park_age   <= 2'd1;
                read_age   <= 3'd4;
            end else begin
                if (park_age != 2'd3) park_age <= park_age + 2'd1;
                if (read_age != 3'd4) read_age <= read_age + 3'd1;
            end
        end else begin
            if (hrd) held[col] <= 1'b0;
            if (read_age != 3'd4) read_age <= read_age + 3'd1;
            if (any && park_age != 2'd3) park_age <= park_age + 2'd1;
        end
    end

    // track the word on DOUT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_valid <= 1'b0;
            dout_addr  <= 6'd0;
        end else if (!burst_en) begin
            dout_valid <= 1'b0;
        end else if (en && !we && ready) begin
            dout_valid <= 1'b1;
            dout_addr  <= addr;
        end else if (en && we && addr == dout_addr) begin
            dout_valid <= 1'b0;
        end
    end

endmodule
