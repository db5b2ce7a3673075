// noaburst real-number model

`timescale 1ns/1ps

module noaburst_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       WE,
    input  logic       LAST,
    input  logic       BURST_EN,
    input  logic [5:0] ADDR,
    input  logic [3:0] DIN,
    input  logic [2:0] TRIM,
    output logic [3:0] DOUT,
    output logic       READY
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 16;

    // pair states
    localparam int PRECHARGED = 0;
    localparam int HELD = 1;
    localparam int PARKED = 2;
    localparam int UNKNOWN = 3;

    // controller, unchanged
    logic       pre, wl, rd, hrd, wr;
    logic [1:0] col;
    logic [3:0] row;
    logic [3:0] hold;

    noaburst_ctrl controller (
        .clk      (CLK),
        .rst_n    (RST_N),
        .en       (EN),
        .we       (WE),
        .last     (LAST),
        .burst_en (BURST_EN),
        .addr     (ADDR),
        .ready    (READY),
        .pre      (pre),
        .wl       (wl),
        .rd       (rd),
        .hrd      (hrd),
        .wr       (wr),
        .col      (col),
        .row      (row),
        .hold     (hold)
    );

    // parameters from the transistor runs
    real vdd_v;
    real clk_to_wl_ns;
    real clk_to_wl_close_read_ns;
    real clk_to_wloff_ns;
    real clk_to_sae_ns [0:7];
    real clk_to_held_sae_ns;
    real sae_to_dout_ns;
    real held_sae_to_dout_ns;
    real slope_v_per_ns;
    real read_slope_v_per_ns;
    real decay_v_per_ns;
    real share;
    real sense_threshold_v;

    // cells, bit c of a row is column c
    logic [COLUMNS-1:0] cells [0:ROWS-1];

    // bitline pairs: the high line sits at VDD, the low line follows low_v()
    int      state [0:COLUMNS-1];
    logic    low_is_bl [0:COLUMNS-1];
    real     start_v [0:COLUMNS-1];
    realtime open_ns [0:COLUMNS-1];
    realtime close_ns [0:COLUMNS-1];

    // read the parameter file
    initial begin : load
        string path;
        reg [8*200:1] line;
        reg [8*40:1] name;
        integer file, count, found;
        real value;

        if (!$value$plusargs("noaburst_params=%s", path))
            $fatal(1, "noaburst_model: no +noaburst_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "noaburst_model: cannot open %s", path);
        found = 0;
        while (!$feof(file)) begin
            line = 0;
            count = $fgets(line, file);
            if (count > 0 && line[8*count -: 8] != "#") begin
                count = $sscanf(line, "%s %f", name, value);
                if (count == 2) begin
                    found = found + take(name, value);
                end else if (count > 0) begin
                    $fatal(1, "noaburst_model: cannot read '%0s' in %s", line, path);
                end
            end
        end
        $fclose(file);
        if (found != 20)
            $fatal(1, "noaburst_model: %s gives %0d of the 20 parameters", path, found);

        for (int c = 0; c < COLUMNS; c++)
            state[c] = PRECHARGED;
        DOUT = 'x;
    end

    // The name is a plain vector, because Icarus does not compare string variables here.
    function automatic integer take(input reg [8*40:1] name, input real value);
        take = 1;
        if (name == "vdd_v") vdd_v = value;
        else if (name == "clk_to_wl_ns") clk_to_wl_ns = value;
        else if (name == "clk_to_wl_close_read_ns") clk_to_wl_close_read_ns = value;
        else if (name == "clk_to_wloff_ns") clk_to_wloff_ns = value;
        else if (name == "clk_to_sae_ns_0") clk_to_sae_ns[0] = value;
        else if (name == "clk_to_sae_ns_1") clk_to_sae_ns[1] = value;
        else if (name == "clk_to_sae_ns_2") clk_to_sae_ns[2] = value;
        else if (name == "clk_to_sae_ns_3") clk_to_sae_ns[3] = value;
        else if (name == "clk_to_sae_ns_4") clk_to_sae_ns[4] = value;
        else if (name == "clk_to_sae_ns_5") clk_to_sae_ns[5] = value;
        else if (name == "clk_to_sae_ns_6") clk_to_sae_ns[6] = value;
        else if (name == "clk_to_sae_ns_7") clk_to_sae_ns[7] = value;
        else if (name == "clk_to_held_sae_ns") clk_to_held_sae_ns = value;
        else if (name == "sae_to_dout_ns") sae_to_dout_ns = value;
        else if (name == "held_sae_to_dout_ns") held_sae_to_dout_ns = value;
        else if (name == "slope_v_per_ns") slope_v_per_ns = value;
        else if (name == "read_slope_v_per_ns") read_slope_v_per_ns = value;
        else if (name == "decay_v_per_ns") decay_v_per_ns = value;
        else if (name == "share") share = value;
        else if (name == "sense_threshold_v") sense_threshold_v = value;
        else take = 0;
    endfunction

    // bit b of word w
    function automatic int column_of(input int bit_index, input int word);
        return 4 * bit_index + word;
    endfunction

    // Low line of a pair at time now: it falls at the slope while the word line is open,
    // and drifts at the decay rate after the close, while the keeper holds the high line.
    function automatic real low_v(input int c, input realtime now_ns);
        real level;
        case (state[c])
            PRECHARGED: level = vdd_v;
            PARKED: level = 0.0;
            UNKNOWN: level = vdd_v;
            default: begin
                if (now_ns <= close_ns[c])
                    level = start_v[c] - slope_v_per_ns * (now_ns - open_ns[c]);
                else
                    level = start_v[c] - slope_v_per_ns * (close_ns[c] - open_ns[c])
                            + decay_v_per_ns * (now_ns - close_ns[c]);
                if (level < 0.0) level = 0.0;
                if (level > vdd_v) level = vdd_v;
            end
        endcase
        return level;
    endfunction

    // Sense one word. A held pair shares its differential with the data lines, while the
    // selected pair of a read pulse develops on them through the open mux.
    task automatic sense(input int word, input logic held_read, output logic [3:0] data);
        real dv_dl;
        for (int b = 0; b < 4; b++) begin
            int c;
            c = column_of(b, word);
            if (held_read)
                dv_dl = share * (vdd_v - low_v(c, $realtime));
            else
                dv_dl = read_slope_v_per_ns * ($realtime - open_ns[c]);
            if (state[c] == UNKNOWN || state[c] == PRECHARGED || dv_dl < sense_threshold_v)
                data[b] = 1'bx;
            else
                data[b] = !low_is_bl[c];

            // A held pair keeps only what it shared with the data lines.
            if (held_read && state[c] == HELD) begin
                start_v[c] = vdd_v - dv_dl;
                open_ns[c] = $realtime;
                close_ns[c] = $realtime;
            end
        end
    endtask

    // A parked pair without its HOLD level floats from full rail like a held pair.
    task automatic unhold(input int c);
        if (state[c] == PARKED) begin
            state[c] = HELD;
            start_v[c] = 0.0;
            open_ns[c] = $realtime;
            close_ns[c] = $realtime;
        end
    endtask

    // A pulse writes parked pairs into the row and starts the others developing.
    task automatic pulse(input int pulse_row, input realtime opened_ns, input realtime closes_ns);
        real dv_v;
        logic stored;
        for (int c = 0; c < COLUMNS; c++) begin
            stored = cells[pulse_row][c];
            if (state[c] == PARKED) begin
                cells[pulse_row][c] = !low_is_bl[c];
                start_v[c] = 0.0;
                open_ns[c] = closes_ns;
            end else begin
                // A pair held the other way by more than half the supply overwrites the cell.
                if (state[c] == HELD) begin
                    dv_v = vdd_v - low_v(c, opened_ns);
                    if (stored !== !low_is_bl[c] && dv_v > vdd_v / 2)
                        cells[pulse_row][c] = !low_is_bl[c];
                end
                stored = cells[pulse_row][c];
                if (stored !== 1'b0 && stored !== 1'b1) begin
                    state[c] = UNKNOWN;
                    continue;
                end

                // The cell's low side starts from where that line is now.
                if (state[c] == HELD && low_is_bl[c] == !stored)
                    start_v[c] = low_v(c, opened_ns);
                else
                    start_v[c] = vdd_v;
                low_is_bl[c] = !stored;
                open_ns[c] = opened_ns;
            end
            close_ns[c] = closes_ns;
            state[c] = HELD;
        end
    endtask

    // one cycle's analog actions, from the decisions latched at the edge
    task automatic cycle(input logic do_pre, input logic do_wl, input logic do_rd, input logic do_hrd,
                         input logic do_wr, input int word, input int pulse_row, input logic [3:0] data_in,
                         input logic [3:0] held_words, input int code);
        realtime edge_ns, closes_ns;
        logic [3:0] data_out;
        logic lands;

        edge_ns = $realtime;

        // precharge and equalise every pair
        if (do_pre)
            for (int c = 0; c < COLUMNS; c++)
                state[c] = PRECHARGED;

        // parked words whose HOLD is low
        for (int c = 0; c < COLUMNS; c++)
            if (held_words[c % 4] !== 1'b1 && !(do_wr && c % 4 == word))
                unhold(c);

        // write drive, held by the keeper's pull-downs until a pulse lands it
        if (do_wr)
            for (int b = 0; b < 4; b++) begin
                state[column_of(b, word)] = PARKED;
                low_is_bl[column_of(b, word)] = !data_in[b];
            end

        // held read from the bitlines
        if (do_hrd) begin
            #(clk_to_held_sae_ns);
            sense(word, 1'b1, data_out);
            #(held_sae_to_dout_ns);
            DOUT = data_out;
        end

        // word-line pulse
        if (do_wl) begin
            lands = 1'b0;
            for (int c = 0; c < COLUMNS; c++)
                if (state[c] == PARKED) lands = 1'b1;

            // A read that lands nothing closes at the SAE tap, every other pulse at WLOFF.
            closes_ns = edge_ns + (do_rd && !lands ? clk_to_wl_close_read_ns : clk_to_wloff_ns);
            #(clk_to_wl_ns);
            pulse(pulse_row, $realtime, closes_ns);

            if (do_rd && code < 0) begin
                #(sae_to_dout_ns);
                DOUT = 'x;
            end else if (do_rd) begin
                #(edge_ns + clk_to_sae_ns[code] - $realtime);
                sense(word, 1'b0, data_out);
                #(sae_to_dout_ns);
                DOUT = data_out;
            end
        end
    endtask

    // take the decisions at the rising edge, as the decision latches do
    always @(posedge CLK) begin
        if (RST_N === 1'b1)
            fork
                cycle(pre, wl, rd, hrd, wr, col, row, DIN, hold, $isunknown(TRIM) ? -1 : int'(TRIM));
            join_none
    end

    // a reset drops HOLD, so parked words float and are never landed
    always @(negedge RST_N)
        for (int c = 0; c < COLUMNS; c++)
            unhold(c);

endmodule
