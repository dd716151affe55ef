// citrel sequencer testbench

`timescale 1ns / 1ps

module citrel_seq_tb;

    localparam int PERIOD = 1000;
    localparam int HALF = PERIOD / 2;
    localparam int SYNC_EDGES = 2;
    localparam int RESET_CYCLES = 96;
    localparam int SETTLE_CYCLES = 20;
    localparam int READY_CYCLES = 190;
    localparam int SETTLE_EDGE = SYNC_EDGES + RESET_CYCLES;
    localparam int WAIT_EDGE = SETTLE_EDGE + SETTLE_CYCLES;
    localparam int READY_EDGE = SYNC_EDGES + READY_CYCLES;
    localparam int RANDOM_STEPS = 500;
    localparam int REPORT_LIMIT = 20;
    localparam longint WATCHDOG_NS = 200_000_000;

    // Inputs never change within GUARD of a clock edge, so the synchroniser's
    // first stage is never asked to resolve a tie that silicon would leave metastable.
    localparam int GUARD = 20;
    localparam int PROPAGATION = 10;

    logic clk_phase = 1'b0;
    logic clk_on = 1'b0;
    logic en;
    logic biasok;
    wire  clk = clk_phase & clk_on;
    wire  frst;
    wire  settle;
    wire  ready;

    int unsigned seed = 1;
    int unsigned en_start = 0;
    int unsigned edges = 0;
    logic [7:0] held_count;
    int unsigned checks = 0;
    int unsigned failures = 0;
    int unsigned unknowns = 0;

    int unsigned releases = 0;
    int unsigned readies = 0;
    int unsigned drops_in_reset = 0;
    int unsigned drops_in_settle = 0;
    int unsigned drops_in_wait = 0;
    int unsigned drops_when_ready = 0;
    int unsigned drops_clock_stopped = 0;
    int unsigned glitches = 0;

    citrel_seq dut (
        .clk   (clk),
        .en    (en),
        .biasok(biasok),
        .frst  (frst),
        .settle(settle),
        .ready (ready)
    );

    // run the clock, gated only while low
    always #HALF clk_phase = ~clk_phase;

    // model the sequencer
    function automatic logic armed();
        return en === 1'b1 && biasok === 1'b1;
    endfunction

    function automatic logic want_frst();
        return edges < SETTLE_EDGE;
    endfunction

    function automatic logic want_settle();
        return edges >= SETTLE_EDGE && edges < WAIT_EDGE;
    endfunction

    function automatic logic want_ready();
        return edges >= READY_EDGE;
    endfunction

    always @(en, biasok) begin
        if (!armed()) edges = 0;
    end

    // compare with the model
    task automatic check(input string where);
        checks++;
        // Icarus 13 gives $isunknown of a concatenation as 1, so test with a reduction instead.
        if ((^{frst, settle, ready}) === 1'bx) unknowns++;
        if (frst !== want_frst() || settle !== want_settle() || ready !== want_ready()) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL at %0d ns (%s): frst=%b settle=%b ready=%b, expected %b %b %b after %0d edges, en=%b biasok=%b",
                         $time, where, frst, settle, ready, want_frst(), want_settle(), want_ready(), edges, en, biasok);
        end
    endtask

    // The counter must hold once ready rises, to save power. The netlist keeps
    // the name count, so this reaches into the gates as well as the RTL.
    task automatic check_held();
        if (edges > READY_EDGE && dut.count !== held_count) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL at %0d ns: count moved from %0d to %0d after ready", $time, held_count, dut.count);
        end
        held_count = dut.count;
    endtask

    // Steps of clk at time zero are not clock edges.
    always @(posedge clk) if ($time > 0) begin
        check("rising edge");
        check_held();
        if (armed() && edges < 1_000_000) edges++;
        if (edges == READY_EDGE) readies++;
    end

    always @(negedge clk) if ($time > 0) check("falling edge");

    // draw random numbers, identical in every simulator
    function automatic int unsigned next_random();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    function automatic int unsigned pick(input int unsigned low, input int unsigned high);
        return low + next_random() % (high - low + 1);
    endfunction

    // move clear of both clock edges
    task automatic wait_clear();
        int unsigned offset;
        offset = int'($time % longint'(HALF));
        if (offset < GUARD) #(GUARD - offset);
        else if (offset > HALF - GUARD) #(HALF - offset + GUARD);
    endtask

    // move into the low half of the clock
    task automatic wait_low();
        int unsigned offset;
        offset = int'($time % longint'(PERIOD));
        if (offset < GUARD) #(GUARD - offset);
        else if (offset > HALF - GUARD) #(PERIOD - offset + GUARD);
    endtask

    // wait whole cycles plus a random part of one
    task automatic wait_cycles(input int unsigned count);
        #(count * PERIOD + pick(0, PERIOD - 1));
        wait_clear();
    endtask

    // note which state an input drop interrupts
    task automatic note_drop();
        if (!armed()) return;
        if (!clk_on) drops_clock_stopped++;
        if (want_ready()) drops_when_ready++;
        else if (want_frst()) drops_in_reset++;
        else if (want_settle()) drops_in_settle++;
        else drops_in_wait++;
    endtask

    task automatic drive(input logic en_value, input logic biasok_value);
        wait_clear();
        if (en_value !== 1'b1 || biasok_value !== 1'b1) note_drop();
        else if (!armed()) releases++;
        en = en_value;
        biasok = biasok_value;
        #PROPAGATION check("input change");
    endtask

    // pulse one input low for less than a cycle
    task automatic glitch(input logic on_en, input int unsigned width);
        logic en_value;
        logic biasok_value;
        wait_clear();
        en_value = en;
        biasok_value = biasok;
        note_drop();
        glitches++;
        if (on_en) en = 1'b0;
        else biasok = 1'b0;
        #(width);
        wait_clear();
        en = en_value;
        biasok = biasok_value;
        #PROPAGATION check("after glitch");
    endtask

    task automatic stop_clock();
        wait_low();
        clk_on = 1'b0;
        #PROPAGATION check("clock stopped");
    endtask

    task automatic start_clock();
        wait_low();
        clk_on = 1'b1;
        #PROPAGATION check("clock started");
    endtask

    // run until ready, then a few cycles more
    task automatic wake();
        drive(1'b1, 1'b1);
        wait_cycles(READY_EDGE + 3);
    endtask

    task automatic directed();
        $display("citrel_seq_tb: directed sequences");

        // raise en before biasok, then wake fully
        drive(1'b1, 1'b0);
        wait_cycles(4);
        wake();

        // drop an input while frst is asserted
        repeat (4) begin
            drive(1'b0, 1'b1);
            wait_cycles(pick(0, 3));
            drive(1'b1, 1'b1);
            wait_cycles(pick(0, SETTLE_EDGE - 2));
            drive(1'b1, 1'b0);
            wait_cycles(pick(0, 2));
        end

        // drop biasok during settle, as a railed amplifier does, and wake again
        wake();
        drive(1'b0, 1'b1);
        drive(1'b1, 1'b1);
        wait_cycles(SETTLE_EDGE + pick(0, SETTLE_CYCLES - 2));
        drive(1'b1, 1'b0);
        wait_cycles(pick(0, 2));
        wake();

        // drop en between settle and ready
        drive(1'b0, 1'b1);
        drive(1'b1, 1'b1);
        wait_cycles(WAIT_EDGE + pick(0, READY_EDGE - WAIT_EDGE - 2));
        drive(1'b0, 1'b1);

        // drop each input once ready
        wake();
        drive(1'b0, 1'b1);
        wait_cycles(2);
        wake();
        drive(1'b1, 1'b0);
        wait_cycles(2);
        wake();
        drive(1'b0, 1'b0);
        wait_cycles(2);

        // pulse inputs low for less than a cycle
        wake();
        glitch(1'b1, 3);
        wait_cycles(READY_EDGE + 3);
        glitch(1'b0, 700);
        wait_cycles(30);
        glitch(1'b1, 40);
        wait_cycles(SETTLE_EDGE + 10);
        glitch(1'b0, 5);
        wait_cycles(READY_EDGE + 3);

        // reset with the clock stopped
        stop_clock();
        drive(1'b0, 1'b1);
        drive(1'b1, 1'b1);
        wait_cycles(10);
        start_clock();
        wait_cycles(READY_EDGE + 3);

        // stop the clock mid-count
        drive(1'b1, 1'b0);
        drive(1'b1, 1'b1);
        wait_cycles(20);
        stop_clock();
        wait_cycles(7);
        start_clock();
        wait_cycles(60);
        stop_clock();
        glitch(1'b0, 30);
        wait_cycles(3);
        start_clock();
        wait_cycles(READY_EDGE + 3);
    endtask

    task automatic random_steps();
        logic on_en;
        int unsigned width;
        $display("citrel_seq_tb: %0d random steps", RANDOM_STEPS);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            case (pick(0, 9))
                0, 1: drive(~en, biasok);
                2, 3: drive(en, ~biasok);
                4: drive(1'b1, 1'b1);
                5: begin
                    // Draw one at a time, since simulators differ in argument order.
                    on_en = pick(0, 1) == 1;
                    width = pick(2, 950);
                    glitch(on_en, width);
                end
                6: begin
                    stop_clock();
                    repeat (pick(0, 3)) begin
                        wait_cycles(pick(0, 5));
                        if (pick(0, 1) == 1) drive(~en, biasok);
                        else drive(en, ~biasok);
                    end
                    wait_cycles(pick(0, 5));
                    start_clock();
                end
                7: wait_cycles(pick(0, 5));
                default: wait_cycles(pick(0, READY_EDGE + 10));
            endcase
        end
    endtask

    initial begin
        #WATCHDOG_NS;
        $display("citrel_seq_tb: watchdog expired at %0d ns", $time);
        $fatal(1);
    end

    // Bias is low from time zero, and en starts in any state (0, 1, x or z).
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("en_start=%d", en_start));
        if (seed == 0) seed = 1;
        biasok = 1'b0;
        // Keep x and z out of a Verilator build, where a z would turn en into a tristate net.
        case (en_start)
            1: en = 1'b1;
`ifndef VERILATOR
            2: en = 1'bx;
            3: en = 1'bz;
`endif
            default: en = 1'b0;
        endcase
        $display("citrel_seq_tb: seed %0d, en starts at %b, biasok low", seed, en);

        #PROPAGATION check("power-up");
        wait_low();
        clk_on = 1'b1;
        wait_cycles(3);
        drive(1'b0, 1'b0);
        wait_cycles(2);

        directed();
        random_steps();

        $display("citrel_seq_tb: coverage releases=%0d readies=%0d drops_in_reset=%0d drops_in_settle=%0d drops_in_wait=%0d drops_when_ready=%0d drops_clock_stopped=%0d glitches=%0d",
                 releases, readies, drops_in_reset, drops_in_settle, drops_in_wait, drops_when_ready, drops_clock_stopped, glitches);
        $display("citrel_seq_tb: done at %0d ns, checks %0d, failures %0d, unknown_outputs %0d",
                 $time, checks, failures, unknowns);
        $finish;
    end

endmodule
