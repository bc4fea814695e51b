// Sequencer bench on the macro model
`timescale 1ns / 1ps

module sequencer_bench;

`include "launch_table.svh"

    localparam int  SEED           = 7411;
    localparam int  RANDOM_STEPS   = 4000;
    localparam real FAST_PERIOD_NS = 10.0;
    localparam real LOW_PERIOD_NS  = 23.0;
    localparam int  PRINTED_ERRORS = 40;

    logic       CLK, RST_N, EN, WE, MODE;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;
    real        VDD, VDDA;

    sram64x4 #(
        .CORNER("tt"),
        .TEMP(27.0)
    ) dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .WE(WE),
        .MODE(MODE),
        .A(A),
        .D(D),
        .Q(Q),
        .VDD(VDD),
        .VDDA(VDDA)
    );

    int  seed;
    int  accesses, failures, busy_edges, window_cases, resets;
    int  window_flags_expected;
    bit  low;
    real period;
    real last_rise_ns, next_rise_ns;
    real done_fall_ns, done_after_ns, previous_done_after_ns;
    int  core_flags_seen;
    bit  checking;

    // Reference memory
    // An unknown word must read unknown. A word that a reset may have left
    // old or new keeps both until it is read, and a loose word accepts what
    // is read. Both then follow what was read.
    logic [3:0] memory [0:63];
    logic [3:0] other  [0:63];
    bit         either [0:63];
    bit         loose  [0:63];

    // Read waiting for its check at the next rising edge
    bit         read_pending;
    bit         read_any;
    logic [5:0] read_address;

    // DONE's fall, in time and after the last rising edge
    always @(negedge dut.done) begin
        done_fall_ns = $realtime;
        done_after_ns = done_fall_ns - last_rise_ns;
    end

    // Draw from the fixed seed
    function automatic int pick(input int count);
        return int'($unsigned($random(seed)) % count);
    endfunction

    function automatic real uniform(input real lowest, input real highest);
        return lowest + (highest - lowest) * real'(pick(1000000)) / 1.0e6;
    endfunction

    function automatic real supply_for(input bit low_range);
        return low_range ? uniform(0.85, 0.95) : uniform(1.08, 1.32);
    endfunction

    function automatic void fail(input string what);
        failures++;
        if (failures <= PRINTED_ERRORS)
            $display("sequencer_bench: failure at %0.3f ns: %s", $realtime, what);
    endfunction

    function automatic logic [16:0] registers();
        return {dut.ra, dut.col, dut.din, dut.write, dut.mode_low};
    endfunction

    // Pins for the next edge
    task automatic apply(input logic enable, input logic write, input logic [5:0] address, input logic [3:0] data);
        EN = enable;
        WE = write;
        A = address;
        D = data;
        MODE = low;
    endtask

    task automatic apply_random(input logic enable);
        apply(enable, pick(2), pick(64), pick(16));
    endtask

    task automatic wait_until(input real when_ns);
        if (when_ns > $realtime)
            #(when_ns - $realtime);
    endtask

    // Compare a finished read with the reference
    function automatic void check_read();
        logic [3:0] expected;
        if (!read_pending)
            return;
        read_pending = 1'b0;
        expected = read_any ? 4'bx : memory[read_address];
        if (loose[read_address] && !read_any) begin
            memory[read_address] = Q;
            loose[read_address] = 1'b0;
        end else if (either[read_address] && !read_any) begin
            if (Q === expected || Q === other[read_address])
                memory[read_address] = Q;
            else
                fail($sformatf("read of word %0d after a reset returned %b, neither old %b nor new %b",
                               read_address, Q, expected, other[read_address]));
            either[read_address] = 1'b0;
        end else if (expected === 4'bx) begin
            if (Q !== 4'bx)
                fail($sformatf("read of word %0d returned %b where the model must give X", read_address, Q));
        end else if ($isunknown(Q)) begin
            fail($sformatf("unexpected X: read of word %0d returned %b, expected %b", read_address, Q, expected));
        end else if (Q !== expected) begin
            fail($sformatf("read of word %0d returned %b, expected %b", read_address, Q, expected));
        end
    endfunction

    // Compare the model's flags with those the bench has caused
    function automatic void check_flags();
        logic [18:0] state;
        if (dut.window_flags > window_flags_expected)
            fail($sformatf("unexpected flag: %0d CLK edges flagged near DONE's fall, %0d expected",
                           dut.window_flags, window_flags_expected));
        else if (dut.window_flags < window_flags_expected)
            fail($sformatf("missed flag: %0d CLK edges flagged near DONE's fall, %0d expected",
                           dut.window_flags, window_flags_expected));
        window_flags_expected = dut.window_flags;
        if (dut.core.flags != core_flags_seen)
            fail($sformatf("unexpected flag: %0d supply or table faults in the core", dut.core.flags - core_flags_seen));
        core_flags_seen = dut.core.flags;
        state = {dut.go, dut.done, registers()};
        if (checking && $isunknown(state))
            fail($sformatf("unexpected X: GO %b, DONE %b, RA COL DIN WRITE MODE_LOW %b",
                           state[18], state[17], state[16:0]));
    endfunction

    // Next rising edge of the published cycle
    task automatic rise(input bit taken);
        wait_until(next_rise_ns);
        check_read();
        check_flags();
        if (taken && (dut.go !== 1'b0 || dut.done !== 1'b0))
            fail($sformatf("busy at the published minimum cycle (GO %b, DONE %b)", dut.go, dut.done));
        CLK = 1'b1;
        previous_done_after_ns = done_after_ns;
        last_rise_ns = $realtime;
        next_rise_ns = last_rise_ns + period;
    endtask

    task automatic fall_at(input real when_ns);
        wait_until(when_ns);
        CLK = 1'b0;
    endtask

    // Update the reference for an access that is taken
    function automatic void take(input logic write, input logic [5:0] address, input logic [3:0] data);
        accesses++;
        if (write) begin
            memory[address] = data;
            either[address] = 1'b0;
            loose[address] = 1'b0;
        end else begin
            read_pending = 1'b1;
            read_any = 1'b0;
            read_address = address;
        end
    endfunction

    // One access at the published minimum cycle
    task automatic access(input logic write, input logic [5:0] address, input logic [3:0] data);
        apply(1'b1, write, address, data);
        rise(1'b1);
        take(write, address, data);
        fall_at(last_rise_ns + 0.5 * period);
    endtask

    // An edge that must change nothing
    task automatic ignored_edge(input string why);
        logic [16:0] held;
        logic        go_held;
        held = registers();
        go_held = dut.go;
        CLK = 1'b1;
        #0.001;
        if (registers() !== held || (go_held === 1'b0 && dut.go !== 1'b0))
            fail($sformatf("%s changed the sequencer: RA COL DIN WRITE MODE_LOW %b to %b, GO %b to %b",
                           why, held, registers(), go_held, dut.go));
    endtask

    // A cycle with EN low
    task automatic idle();
        apply_random(1'b0);
        wait_until(next_rise_ns);
        check_read();
        check_flags();
        ignored_edge("an edge with EN low");
        last_rise_ns = $realtime - 0.001;
        next_rise_ns = last_rise_ns + period;
        fall_at(last_rise_ns + 0.5 * period);
    endtask

    // An access with a second edge while the macro is busy
    // The second edge comes either while GO is high or after DONE has risen
    // and GO has fallen, well ahead of DONE's fall window.
    task automatic busy_access(input logic write, input logic [5:0] address, input logic [3:0] data,
                               input bit after_done);
        real edge_ns;
        apply(1'b1, write, address, data);
        rise(1'b1);
        take(write, address, data);
        if (!after_done) begin
            edge_ns = last_rise_ns + uniform(0.4, low ? 4.5 : 2.0);
            fall_at(0.5 * (last_rise_ns + edge_ns));
        end else begin
            fall_at(last_rise_ns + 0.3);
            while (dut.done !== 1'b1 && $realtime < last_rise_ns + 0.9 * period)
                #0.01;
            edge_ns = $realtime + uniform(0.05, low ? 0.7 : 0.3);
        end
        apply_random(1'b1);
        wait_until(edge_ns);
        if (dut.go === 1'b1 || dut.done === 1'b1) begin
            busy_edges++;
            ignored_edge("an edge while busy");
            fall_at($realtime + 0.2);
        end
        wait_until(last_rise_ns + 0.5 * period);
    endtask

    // Reset over two edges, release, then two edges that must be ignored
    task automatic reset_edges();
        for (int i = 0; i < 2; i++) begin
            apply_random(pick(2));
            rise(1'b0);
            fall_at(last_rise_ns + 0.5 * period);
        end
        read_pending = 1'b0;
        wait_until(last_rise_ns + uniform(0.1, period - 0.1));
        RST_N = 1'b1;
        for (int i = 0; i < 2; i++) begin
            apply_random(1'b1);
            wait_until(next_rise_ns);
            check_flags();
            ignored_edge("an edge before the third after reset");
            last_rise_ns = $realtime - 0.001;
            next_rise_ns = last_rise_ns + period;
            fall_at(last_rise_ns + 0.5 * period);
        end
    endtask

    // An access with RST_N falling offset_ns after its edge
    // A write cut by the reset leaves its word old or new, whole.
    task automatic reset_access(input logic write, input logic [5:0] address, input logic [3:0] data,
                                input real offset_ns);
        resets++;
        apply(1'b1, write, address, data);
        rise(1'b1);
        accesses++;
        if (write) begin
            if (either[address]) begin
                either[address] = 1'b0;
                loose[address] = 1'b1;
            end else if (!loose[address]) begin
                other[address] = data;
                either[address] = 1'b1;
            end
        end
        if (offset_ns < 0.5 * period) begin
            wait_until(last_rise_ns + offset_ns);
            RST_N = 1'b0;
            fall_at(last_rise_ns + 0.5 * period);
        end else begin
            fall_at(last_rise_ns + 0.5 * period);
            wait_until(last_rise_ns + offset_ns);
            RST_N = 1'b0;
        end
        reset_edges();
    endtask

    // Change range over an edge with EN low, supply first
    task automatic change_range();
        apply_random(1'b0);
        wait_until(next_rise_ns);
        check_read();
        check_flags();
        ignored_edge("the mode change's edge with EN low");
        low = !low;
        VDD = supply_for(low);
        VDDA = VDD;
        period = low ? LOW_PERIOD_NS : FAST_PERIOD_NS;
        MODE = low;
        last_rise_ns = $realtime - 0.001;
        next_rise_ns = last_rise_ns + period;
        fall_at(last_rise_ns + 0.5 * period);
    endtask

    function automatic string range_name();
        if (low)
            return "low";
        return "fast";
    endfunction

    function automatic real window_before_ns();
        return low ? WINDOW_LOW_TT_BEFORE_NS : WINDOW_FAST_TT_BEFORE_NS;
    endfunction

    function automatic real window_after_ns();
        return low ? WINDOW_LOW_TT_AFTER_NS : WINDOW_FAST_TT_AFTER_NS;
    endfunction

    // A CLK edge inside DONE's fall window (design review R18)
    // The reference makes unknown what the model must: Q always, and with a
    // write on either side every word at a bitwise mix of the two rows and at
    // either column select. A calibration access of the same kind gives DONE's
    // fall for an edge ahead of it.
    task automatic window_case(input bit ahead, input logic old_write, input logic new_write);
        logic [5:0] old_address, new_address;
        logic [3:0] mix;
        real fall_after_ns, edge_ns;

        window_cases++;
        old_address = pick(64);
        new_address = pick(64);
        access(old_write, pick(64), pick(16));
        apply(1'b1, old_write, old_address, pick(16));
        rise(1'b1);
        take(old_write, old_address, D);
        fall_after_ns = previous_done_after_ns;
        if (ahead) begin
            edge_ns = last_rise_ns + fall_after_ns - uniform(0.2, 0.8) * window_before_ns();
            fall_at(0.5 * (last_rise_ns + edge_ns));
            apply(1'b1, new_write, new_address, pick(16));
        end else begin
            fall_at(last_rise_ns + 0.25 * fall_after_ns);
            apply(1'b1, new_write, new_address, pick(16));
            while (!(dut.done === 1'b0 && done_fall_ns > last_rise_ns) && $realtime < last_rise_ns + period)
                #0.01;
            edge_ns = $realtime + uniform(0.2, 0.8) * window_after_ns();
        end
        wait_until(edge_ns);
        check_read();
        CLK = 1'b1;
        window_flags_expected++;

        mix = old_address[5:2] ^ new_address[5:2];
        if (old_write || new_write)
            for (int row = 0; row < 16; row++)
                if (((row[3:0] ^ old_address[5:2]) & ~mix) == 4'b0) begin
                    memory[{row[3:0], old_address[1:0]}] = 4'bx;
                    memory[{row[3:0], new_address[1:0]}] = 4'bx;
                    either[{row[3:0], old_address[1:0]}] = 1'b0;
                    either[{row[3:0], new_address[1:0]}] = 1'b0;
                    loose[{row[3:0], old_address[1:0]}] = 1'b0;
                    loose[{row[3:0], new_address[1:0]}] = 1'b0;
                end
        read_pending = 1'b1;
        read_any = 1'b1;
        read_address = new_address;

        last_rise_ns = $realtime;
        next_rise_ns = last_rise_ns + period;
        fall_at(last_rise_ns + 0.5 * period);
    endtask

    // Cases placed on purpose in the current range
    task automatic directed_cases();
        real done_ns;
        $display("sequencer_bench: window and reset cases, %0s range", range_name());
        window_case(1'b1, 1'b1, pick(2));
        window_case(1'b0, 1'b0, 1'b1);
        window_case(1'b0, 1'b1, 1'b0);
        window_case(1'b1, 1'b0, 1'b0);
        window_case(1'b0, 1'b0, 1'b0);

        // Resets at fractions of a write's time to DONE's fall, old word 0101, new 1010
        access(1'b1, 6'd63, 4'b0101);
        access(1'b0, 6'd63, 4'd0);
        done_ns = previous_done_after_ns;
        for (int i = 1; i <= 4; i++) begin
            access(1'b1, 6'd63, 4'b0101);
            reset_access(1'b1, 6'd63, 4'b1010, 0.2 * i * done_ns);
            access(1'b0, 6'd63, 4'd0);
            access(1'b0, 6'd62, 4'd0);
        end
    endtask

    initial begin
        int choice;

        seed = SEED;
        accesses = 0;
        failures = 0;
        checking = 1'b0;
        low = 1'b0;
        period = FAST_PERIOD_NS;
        VDD = supply_for(low);
        VDDA = VDD;
        CLK = 1'b0;
        RST_N = 1'b0;
        apply(1'b0, 1'b0, 6'd0, 4'd0);
        next_rise_ns = 0.5 * period;
        for (int i = 0; i < 64; i++) begin
            either[i] = 1'b0;
            loose[i] = 1'b0;
        end

        $display("sequencer_bench: seed %0d, reset and fill, fast range", SEED);
        reset_edges();
        checking = 1'b1;
        for (int i = 0; i < 64; i++)
            access(1'b1, i, pick(16));
        for (int i = 0; i < 64; i++)
            access(1'b0, i, 4'd0);

        directed_cases();
        change_range();
        for (int i = 0; i < 64; i++)
            access(1'b0, i, 4'd0);
        directed_cases();
        for (int i = 0; i < 64; i++)
            access(1'b0, i, 4'd0);
        change_range();

        $display("sequencer_bench: %0d random steps", RANDOM_STEPS);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = pick(100);
            if (choice < 72)
                access(pick(2), pick(64), pick(16));
            else if (choice < 82)
                busy_access(pick(2), pick(64), pick(16), pick(2));
            else if (choice < 91)
                idle();
            else if (choice < 95)
                change_range();
            else
                reset_access(pick(2), pick(64), pick(16), uniform(0.0, period));
        end

        $display("sequencer_bench: reading every word");
        for (int i = 0; i < 64; i++)
            access(1'b0, i, 4'd0);
        idle();
        check_flags();

        $display("sequencer_bench: %0d busy edges, %0d window cases, %0d resets", busy_edges, window_cases, resets);
        $display("accesses = %0d", accesses);
        $display("failures = %0d", failures);
        if (accesses < RANDOM_STEPS / 2)
            $fatal(1, "sequencer_bench: only %0d accesses ran", accesses);
        $finish;
    end

endmodule
