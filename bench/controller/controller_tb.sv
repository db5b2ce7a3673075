// noaburst controller bench

`timescale 1ns/1ps

module controller_tb;

    // access kinds
    localparam logic [1:0] IDLE = 2'd0, READ = 2'd1, WRITE = 2'd2, RESET = 2'd3;

    typedef struct packed {
        logic [1:0] kind;
        logic       burst;
        logic       last;
        logic [3:0] row;
        logic [1:0] word;
        logic [3:0] data;
    } access_t;

    // line 0 is a reset cycle, lines 1 to 13 are those of the operations table
    typedef struct packed {
        logic [3:0] line;
        logic       ready, pre, wl, rd, hrd, wr;
        logic [3:0] row;
        logic [3:0] hold;
    } decision_t;

    string line_name [14] = '{
        "reset",
        "DOUT hit",
        "landing stall, other row or BURST_EN low",
        "landing stall, parked word at park age 3",
        "held read of a parked word",
        "landing read of an unparked word",
        "held read",
        "random read",
        "first parked write",
        "parked write",
        "committing write to the parked row",
        "random write",
        "landing idle",
        "idle"
    };

    // pins
    logic       CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, WE = 1'b0, LAST = 1'b0, BURST_EN = 1'b1;
    logic [5:0] ADDR = 6'd0;
    logic [3:0] DIN = 4'd0;
    logic [2:0] TRIM = 3'd0;
    wire  [3:0] DOUT;
    wire        READY;

    noaburst_model dut (.*);

    // reference memory, with the data of parked words kept apart until they land
    logic [3:0] memory [64];
    logic [3:0] parked_data [4];

    // reference row state
    logic       row_open;
    logic [3:0] open_row;
    logic [3:0] held, parked;
    int         read_age, park_age;
    logic       dout_known;
    logic [5:0] dout_address;

    // results
    int         failures = 0, checks = 0, cycle = 0, stalls = 0;
    int         line_count [14];
    logic [13:0] sequence_lines, directed_lines;
    logic       read_pending = 1'b0;
    logic [3:0] read_expected;
    access_t    read_access;
    int         read_cycle;

    // traffic settings
    int         seed = 1, accesses = 3000, trim_code;

    function automatic access_t make_access(logic [1:0] kind, int row, int word, int data, logic last, logic burst);
        access_t access;
        access.kind  = kind;
        access.burst = burst;
        access.last  = last;
        access.row   = row[3:0];
        access.word  = word[1:0];
        access.data  = data[3:0];
        return access;
    endfunction

    function automatic access_t idle(logic burst = 1'b1);
        return make_access(IDLE, 0, 0, 0, 1'b0, burst);
    endfunction

    function automatic access_t reset_step();
        return make_access(RESET, 0, 0, 0, 1'b0, 1'b1);
    endfunction

    function automatic access_t read(int row, int word, logic burst = 1'b1);
        return make_access(READ, row, word, 0, 1'b0, burst);
    endfunction

    function automatic access_t write(int row, int word, int data, logic last, logic burst = 1'b1);
        return make_access(WRITE, row, word, data, last, burst);
    endfunction

    function automatic string describe(access_t access);
        case (access.kind)
            IDLE:    return $sformatf("idle, BURST_EN %0b", access.burst);
            RESET:   return "reset";
            READ:    return $sformatf("read row %0d word %0d, BURST_EN %0b", access.row, access.word, access.burst);
            default: return $sformatf("write row %0d word %0d data %h, LAST %0b, BURST_EN %0b",
                                      access.row, access.word, access.data, access.last, access.burst);
        endcase
    endfunction

    function automatic string levels(decision_t decision, logic [3:0] row);
        return $sformatf("ready %b pre %b wl %b rd %b hrd %b wr %b hold %b row %0d", decision.ready, decision.pre,
                         decision.wl, decision.rd, decision.hrd, decision.wr, decision.hold, row);
    endfunction

    // operations table, first matching line
    function automatic decision_t decide(access_t access);
        decision_t  decision;
        logic       any_parked, landing_due, same_row;
        any_parked  = |parked;
        landing_due = any_parked && park_age == 3;
        same_row    = row_open && open_row == access.row;

        decision       = '0;
        decision.ready = 1'b1;
        decision.row   = any_parked ? open_row : access.row;
        decision.hold  = parked;

        case (access.kind)
            RESET: begin
                decision.ready = 1'b0;
                decision.hold  = 4'd0;
            end
            IDLE: begin
                decision.line = any_parked ? 4'd12 : 4'd13;
                decision.wl   = any_parked;
            end
            READ: begin
                if (access.burst && dout_known && dout_address == {access.row, access.word}) begin
                    decision.line = 4'd1;
                    decision.wl   = landing_due;
                end else if (any_parked && (!access.burst || !same_row)) begin
                    decision.line  = 4'd2;
                    decision.ready = 1'b0;
                    decision.wl    = 1'b1;
                end else if (parked[access.word] && landing_due) begin
                    decision.line  = 4'd3;
                    decision.ready = 1'b0;
                    decision.wl    = 1'b1;
                end else if (parked[access.word]) begin
                    decision.line = 4'd4;
                    decision.hrd  = 1'b1;
                end else if (any_parked) begin
                    decision.line = 4'd5;
                    decision.wl   = 1'b1;
                    decision.rd   = 1'b1;
                end else if (access.burst && same_row && held[access.word] && read_age <= 3) begin
                    decision.line = 4'd6;
                    decision.hrd  = 1'b1;
                end else begin
                    decision.line = 4'd7;
                    decision.pre  = 1'b1;
                    decision.wl   = 1'b1;
                    decision.rd   = 1'b1;
                end
            end
            default: begin
                if (any_parked && (!access.burst || !same_row)) begin
                    decision.line  = 4'd2;
                    decision.ready = 1'b0;
                    decision.wl    = 1'b1;
                end else if (any_parked && !access.last && park_age < 3) begin
                    decision.line = 4'd9;
                    decision.wr   = 1'b1;
                end else if (any_parked) begin
                    decision.line = 4'd10;
                    decision.wr   = 1'b1;
                    decision.wl   = 1'b1;
                end else if (access.burst && !access.last) begin
                    decision.line = 4'd8;
                    decision.pre  = 1'b1;
                    decision.wr   = 1'b1;
                end else begin
                    decision.line = 4'd11;
                    decision.pre  = 1'b1;
                    decision.wl   = 1'b1;
                    decision.wr   = 1'b1;
                end
                if (decision.ready) decision.hold = parked & ~(4'b0001 << access.word);
            end
        endcase
        return decision;
    endfunction

    // word that a served read returns, before the edge
    function automatic logic [3:0] stored(access_t access);
        if (parked[access.word] && row_open && open_row == access.row) return parked_data[access.word];
        return memory[{access.row, access.word}];
    endfunction

    function automatic void close_row();
        row_open = 1'b0;
        held     = 4'd0;
        parked   = 4'd0;
        read_age = 4;
        park_age = 0;
    endfunction

    // reference state after the edge
    function automatic void take(access_t access, decision_t decision);
        logic [5:0] address;
        address = {access.row, access.word};

        // drop parked words on reset, without landing them
        if (access.kind == RESET) begin
            close_row();
            dout_known = 1'b0;
            return;
        end

        // land parked words, then write
        if (decision.wl)
            for (int word = 0; word < 4; word++)
                if (parked[word]) memory[{open_row, word[1:0]}] = parked_data[word];
        if (access.kind == WRITE && decision.ready) begin
            if (decision.wl) memory[address] = access.data;
            else parked_data[access.word] = access.data;
        end

        // update the row state
        if (decision.wl) begin
            row_open = 1'b1;
            open_row = decision.row;
            held     = 4'b1111;
            if (decision.rd) held[access.word] = 1'b0;
            parked   = 4'd0;
            read_age = 1;
            park_age = 0;
        end else if (decision.wr) begin
            if (parked == 4'd0) begin
                row_open = 1'b1;
                open_row = access.row;
                held     = 4'd0;
                park_age = 1;
            end else if (park_age < 3) begin
                park_age++;
            end
            parked[access.word] = 1'b1;
            if (read_age < 4) read_age++;
        end else begin
            if (decision.hrd) held[access.word] = 1'b0;
            if (read_age < 4) read_age++;
            if (parked != 4'd0 && park_age < 3) park_age++;
        end
        if (!access.burst) close_row();

        // track the word on DOUT
        if (!access.burst) dout_known = 1'b0;
        else if (access.kind == READ && decision.ready) begin
            dout_known   = 1'b1;
            dout_address = address;
        end else if (access.kind == WRITE && dout_address == address) dout_known = 1'b0;
    endfunction

    function automatic void fail(string text);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, text);
    endfunction

    // compare the data of the last served read
    function automatic void check_read();
        if (!read_pending) return;
        read_pending = 1'b0;
        checks++;
        if (DOUT !== read_expected)
            fail($sformatf("data of %s (cycle %0d): expected %b, DOUT %b", describe(read_access), read_cycle,
                           read_expected, DOUT));
    endfunction

    // compare one cycle's decision, READY from the pin and the rest from the controller
    function automatic decision_t check_decision(access_t access);
        decision_t wanted, seen;
        logic      row_wrong;
        wanted = decide(access);
        seen   = '0;
        seen.ready = READY;
        seen.pre   = dut.controller.pre;
        seen.wl    = dut.controller.wl;
        seen.rd    = dut.controller.rd;
        seen.hrd   = dut.controller.hrd;
        seen.wr    = dut.controller.wr;
        seen.hold  = dut.controller.hold;
        if (access.kind == RESET) seen.ready = wanted.ready;
        row_wrong = wanted.wl && dut.controller.row !== wanted.row;

        checks++;
        line_count[wanted.line]++;
        sequence_lines[wanted.line] = 1'b1;
        if ({seen.ready, seen.pre, seen.wl, seen.rd, seen.hrd, seen.wr, seen.hold} !==
            {wanted.ready, wanted.pre, wanted.wl, wanted.rd, wanted.hrd, wanted.wr, wanted.hold} || row_wrong)
            fail($sformatf("%s, line %0d (%s): expected %s, model %s", describe(access), wanted.line,
                           line_name[wanted.line], levels(wanted, wanted.row), levels(seen, dut.controller.row)));
        return wanted;
    endfunction

    // one clock cycle: inputs 2 ns after the edge, checks 0.5 ns before the next one
    // A stop holds CLK low for that long before the edge.
    task automatic clock_cycle(input access_t access, input realtime stop, output logic ready);
        decision_t decision;
        #2;
        RST_N    = access.kind != RESET;
        EN       = access.kind == READ || access.kind == WRITE;
        WE       = access.kind == WRITE;
        LAST     = access.last;
        BURST_EN = access.burst;
        ADDR     = {access.row, access.word};
        DIN      = access.data;
        #3 CLK = 1'b0;
        #(4.5 + stop);

        check_read();
        decision = check_decision(access);
        ready = READY;
        if (access.kind == READ && decision.ready) begin
            read_pending  = 1'b1;
            read_expected = stored(access);
            read_access   = access;
            read_cycle    = cycle;
        end

        #0.5 CLK = 1'b1;
        take(access, decision);
        cycle++;
    endtask

    // present an access until READY was high at its edge, as a host does
    task automatic present(input access_t access, input int line = -1, input realtime stop = 0);
        logic      ready;
        decision_t planned;
        planned = decide(access);
        if (line >= 0 && planned.line != line)
            fail($sformatf("the bench meant %s for line %0d, the reference takes it as line %0d",
                           describe(access), line, planned.line));
        clock_cycle(access, stop, ready);
        while (!ready && (access.kind == READ || access.kind == WRITE)) begin
            stalls++;
            clock_cycle(access, 0, ready);
        end
    endtask

    task automatic begin_sequence(input string name);
        sequence_lines = '0;
        $display("controller bench: %s from cycle %0d", name, cycle);
    endtask

    task automatic end_sequence(input string name);
        string text;
        text = "";
        for (int line = 0; line < 14; line++)
            if (sequence_lines[line]) text = {text, $sformatf(" %0d", line)};
        $display("controller bench: %s covers lines%s", name, text);
        directed_lines |= sequence_lines;
    endtask

    function automatic logic [3:0] fill_data(int address);
        return address[3:0] ^ {address[5:4], address[5:4]} ^ 4'h5;
    endfunction

    // fill every word with BURST_EN low
    task automatic fill_memory();
        begin_sequence("fill");
        for (int address = 0; address < 64; address++)
            present(write(address / 4, address % 4, fill_data(address), 1'b1, 1'b0), 11);
        end_sequence("fill");
    endtask

    // random reads, held reads, the read age and DOUT hits
    task automatic reads_of_one_row();
        begin_sequence("reads");
        present(read(3, 0), 7);
        present(read(3, 1), 6);
        present(read(3, 1), 1);
        present(read(3, 0), 7);
        present(idle(), 13);
        present(idle(), 13);
        present(read(3, 2), 6);
        present(read(3, 3), 7);
        present(idle(), 13);
        present(idle(), 13);
        present(idle(), 13);
        present(read(3, 2), 7);
        present(read(4, 2), 7);
        present(read(3, 2), 7);
        end_sequence("reads");
    endtask

    // four parked words landing at park age 3, then held reads of the row
    task automatic burst_write_landing_at_age_3();
        begin_sequence("burst write to park age 3");
        present(write(5, 0, 4'h6, 1'b0), 8);
        present(write(5, 1, 4'h9, 1'b0), 9);
        present(write(5, 2, 4'h3, 1'b0), 9);
        present(write(5, 3, 4'hC, 1'b0), 10);
        for (int word = 0; word < 3; word++) present(read(5, word), 6);
        present(read(5, 3), 7);
        end_sequence("burst write to park age 3");
    endtask

    // LAST high at park age 2, then reads in another order
    task automatic burst_write_committed_by_last();
        begin_sequence("burst write committed by LAST");
        present(read(6, 3), 7);
        present(write(6, 0, 4'h1, 1'b0), 8);
        present(write(6, 1, 4'hE, 1'b0), 9);
        present(write(6, 2, 4'h7, 1'b1), 10);
        present(read(6, 0), 6);
        present(read(6, 2), 6);
        present(read(6, 1), 6);
        present(read(6, 3), 7);
        end_sequence("burst write committed by LAST");
    endtask

    // parked words landed by idle cycles, with BURST_EN high and low
    task automatic idle_landing();
        begin_sequence("idle landing");
        present(write(7, 1, 4'hA, 1'b0), 8);
        present(idle(), 12);
        present(read(7, 1), 6);
        present(read(7, 0), 6);
        present(write(8, 2, 4'h4, 1'b0), 8);
        present(write(8, 3, 4'hB, 1'b0), 9);
        present(idle(1'b0), 12);
        present(read(8, 2), 7);
        present(read(8, 3), 6);
        end_sequence("idle landing");
    endtask

    // read and rewrite of a parked word, and its read at park age 3
    task automatic parked_word_reads();
        begin_sequence("parked word reads");
        present(write(9, 2, 4'h5, 1'b0), 8);
        present(read(9, 2), 4);
        present(write(9, 2, 4'hA, 1'b0), 9);
        present(read(9, 2), 3);
        present(read(9, 2), 1);
        present(read(9, 1), 6);
        end_sequence("parked word reads");
    endtask

    // a read of an unparked word lands the parked one
    task automatic landing_read();
        begin_sequence("landing read");
        present(write(12, 1, 4'h7, 1'b0), 8);
        present(read(12, 3), 5);
        present(read(12, 1), 6);
        present(read(12, 0), 6);
        present(write(12, 2, 4'h2, 1'b0), 8);
        present(write(12, 3, 4'hD, 1'b0), 9);
        present(write(12, 0, 4'h8, 1'b0), 9);
        present(read(12, 1), 5);
        present(read(12, 0), 6);
        present(read(12, 3), 6);
        end_sequence("landing read");
    endtask

    // accesses to another row and with BURST_EN low while words are parked
    task automatic stalls_behind_a_burst();
        begin_sequence("stalls behind a burst");
        present(write(13, 2, 4'h4, 1'b0), 8);
        present(read(5, 1), 2);
        present(write(14, 0, 4'h2, 1'b0), 8);
        present(write(13, 1, 4'h8, 1'b0), 2);
        present(write(13, 0, 4'h3, 1'b1), 10);
        present(write(15, 3, 4'hB, 1'b0), 8);
        present(write(0, 3, 4'h6, 1'b1, 1'b0), 2);
        present(read(0, 3, 1'b0), 7);
        present(write(2, 1, 4'h9, 1'b0), 8);
        present(read(2, 1, 1'b0), 2);
        present(read(13, 2), 7);
        present(read(13, 1), 6);
        present(read(14, 0), 7);
        present(read(15, 3), 7);
        present(read(2, 1), 7);
        end_sequence("stalls behind a burst");
    endtask

    // writes with nothing parked, committed by LAST or by BURST_EN low, and DOUT forgotten
    task automatic random_writes();
        begin_sequence("random writes");
        present(read(1, 0), 7);
        present(write(1, 0, 4'hF, 1'b1), 11);
        present(read(1, 0), 6);
        present(read(1, 1), 6);
        present(idle(1'b0), 13);
        present(read(1, 1), 7);
        present(write(1, 2, 4'h0, 1'b0, 1'b0), 11);
        present(read(1, 2), 7);
        end_sequence("random writes");
    endtask

    // DOUT hits, one on another row while words are parked and one where the landing falls due
    task automatic dout_hits();
        begin_sequence("DOUT hits");
        present(read(4, 1), 7);
        present(write(10, 0, 4'hC, 1'b0), 8);
        present(read(4, 1), 1);
        present(write(10, 1, 4'h3, 1'b1), 10);
        present(read(5, 3), 7);
        present(write(5, 0, 4'h9, 1'b0), 8);
        present(write(5, 1, 4'h6, 1'b0), 9);
        present(write(5, 2, 4'hC, 1'b0), 9);
        present(read(5, 3), 1);
        present(idle(), 13);
        present(read(5, 0), 6);
        present(read(5, 1), 6);
        present(read(5, 2), 7);
        present(read(5, 3), 6);
        present(read(10, 0), 7);
        present(read(10, 1), 6);
        end_sequence("DOUT hits");
    endtask

    // BURST_EN low for one cycle, CLK stopped for 1 ms, then a read of the same row
    task automatic clock_stop();
        begin_sequence("clock stop");
        present(read(11, 0), 7);
        present(read(11, 1), 6);
        present(idle(1'b0), 13);
        present(read(11, 2), 7, 1e6);
        present(read(11, 3), 6);
        present(write(11, 0, 4'h1, 1'b0), 8);
        present(write(11, 1, 4'h2, 1'b0), 9);
        present(idle(1'b0), 12);
        present(read(11, 1), 7, 1e6);
        present(read(11, 0), 6);
        end_sequence("clock stop");
    endtask

    // reset in an open burst: the parked words are dropped and the cells keep their data
    task automatic reset_in_burst();
        logic [3:0] kept [4];
        begin_sequence("reset in a burst");
        for (int word = 0; word < 4; word++) kept[word] = memory[{4'd14, word[1:0]}];
        present(read(14, 3), 7);
        present(write(14, 0, ~kept[0], 1'b0), 8);
        present(write(14, 1, ~kept[1], 1'b0), 9);
        present(write(14, 2, ~kept[2], 1'b0), 9);
        present(reset_step(), 0);
        for (int word = 0; word < 4; word++)
            if (memory[{4'd14, word[1:0]}] !== kept[word])
                fail($sformatf("reference landed row 14 word %0d across a reset", word));
        present(read(14, 0), 7);
        for (int word = 1; word < 4; word++) present(read(14, word), 6);
        end_sequence("reset in a burst");
    endtask

    // traffic mix, in parts per thousand
    localparam int RESET_PPT = 4, IDLE_PPT = 96, READ_PPT = 500;
    localparam int NEW_ROW_PCT = 20, REPEAT_READ_PCT = 15, LAST_PCT = 30, BURST_OFF_PCT = 5;

    function automatic int roll(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic logic chance(int percent);
        return roll(100) < percent;
    endfunction

    // constrained-random traffic against the reference
    task automatic random_traffic();
        access_t    access;
        int         row, kind;
        logic [5:0] last_read;
        row = 0;
        last_read = 6'd0;
        begin_sequence("random traffic");
        for (int count = 0; count < accesses; count++) begin
            if (chance(NEW_ROW_PCT)) row = roll(16);
            kind = roll(1000);
            if (kind < RESET_PPT)
                access = reset_step();
            else if (kind < RESET_PPT + IDLE_PPT)
                access = idle(!chance(BURST_OFF_PCT));
            else if (kind < RESET_PPT + IDLE_PPT + READ_PPT && chance(REPEAT_READ_PCT))
                access = read(last_read[5:2], last_read[1:0], !chance(BURST_OFF_PCT));
            else if (kind < RESET_PPT + IDLE_PPT + READ_PPT)
                access = read(row, roll(4), !chance(BURST_OFF_PCT));
            else
                access = write(row, roll(4), roll(16), chance(LAST_PCT), !chance(BURST_OFF_PCT));
            if (access.kind == READ) last_read = {access.row, access.word};
            present(access);
        end
        end_sequence("random traffic");
    endtask

    initial begin
        if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "controller bench: no +trim=CODE");
        TRIM = trim_code[2:0];
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("accesses=%d", accesses));
        $display("controller bench: trim code %0d, seed %0d, %0d random accesses", TRIM, seed, accesses);
        close_row();
        dout_known = 1'b0;
        directed_lines = '0;
        foreach (line_count[line]) line_count[line] = 0;

        // reset from power-up, then clocked
        begin_sequence("power-up reset");
        #5;
        present(reset_step(), 0);
        present(reset_step(), 0);
        end_sequence("power-up reset");

        fill_memory();
        reads_of_one_row();
        burst_write_landing_at_age_3();
        burst_write_committed_by_last();
        idle_landing();
        parked_word_reads();
        landing_read();
        stalls_behind_a_burst();
        random_writes();
        dout_hits();
        clock_stop();
        reset_in_burst();
        if (directed_lines[13:1] != '1) fail($sformatf("the directed sequences miss table lines, mask %b", directed_lines[13:1]));
        random_traffic();

        // check the last read, then coverage
        present(idle(1'b0));
        check_read();
        for (int line = 1; line < 14; line++) begin
            $display("controller bench: line %0d (%s) taken %0d times", line, line_name[line], line_count[line]);
            if (line_count[line] == 0) fail($sformatf("no access took line %0d (%s)", line, line_name[line]));
        end
        $display("controller bench: %0d cycles, %0d stalls", cycle, stalls);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
