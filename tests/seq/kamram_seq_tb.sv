// ---------------------------------------------------------------------------
// kamram_seq_tb.sv : self-checking sequencer bench around the macro model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module kamram_seq_tb;

    localparam real PERIOD = 20.0;
    localparam real HALF   = PERIOD / 2.0;
    localparam real SKEW   = 0.3;

    // Pin checks wait this long after a falling edge, to let the model's
    // drivers follow the sequencer. Q is read late in the cycle.
    localparam real PIN_DELAY = 5.0;
    localparam real LATE      = 18.5;

    // CLK stopped in power-down
    localparam real SLEEP_NS  = 1000.0;

    // ----------------------------------------------------------------- pins
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       SLEEP = 1'b0;
    logic       EN    = 1'b0;
    logic       WE    = 1'b0;
    logic [5:0] A     = '0;
    logic [3:0] D     = '0;
    logic [3:0] Q;
    logic       READY;

    kamram dut (.*);

    // ----------------------------------------------------------------- counts
    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;

    logic [3:0] stored [64];
    logic       clock_on   = 1'b1;
    logic       watch_q    = 1'b0;
    logic [7:0] seen_unknown = '0;
    string      phase      = "reset";

    // ----------------------------------------------------------------- clock
    // A stopped clock rests low and restarts half a period after clock_on
    // rises, so a test can hold it between two chosen edges.
    initial forever begin
        #(HALF);
        if (!clock_on) begin
            wait (clock_on);
            #(HALF);
        end
        CLK = 1'b1;
        #(HALF);
        CLK = 1'b0;
    end

    // ----------------------------------------------------------------- limit
    initial begin
        real limit_ns;
        if (!$value$plusargs("limit_ns=%f", limit_ns))
            limit_ns = 100000.0;
        #(limit_ns);
        $display("watchdog: simulation passed %0.0f ns in phase %s", limit_ns, phase);
        $fatal(1);
    end

    // ----------------------------------------------------------------- unknowns
    // Each output bit counts once. PD_N, ISO_N, RDY and READY are watched
    // from the first edge in reset to the end, and Q from reset to the
    // first read, since a read may drive Q to X before its data.
    initial begin
        @(posedge CLK);
        forever begin
            logic [7:0] now;
            now = {dut.seq.PD_N, dut.seq.ISO_N, dut.seq.RDY, READY,
                   watch_q ? Q : 4'b0000};
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if ($isunknown(now[bit_index]) && !seen_unknown[bit_index]) begin
                    seen_unknown[bit_index] = 1'b1;
                    unknown_outputs++;
                    $display("UNKNOWN %0.1f ns [%s]: output bit %0d (7 PD_N, 6 ISO_N, 5 RDY, 4 READY, 3:0 Q) is %b",
                             $realtime, phase, bit_index, now[bit_index]);
                end
            #0.1;
        end
    end

    // ----------------------------------------------------------------- checks
    task automatic check_in(input string label, input logic good, input string what);
        checks++;
        if (good !== 1'b1) begin
            failures++;
            $display("FAIL %0.1f ns [%s]: %s", $realtime, label, what);
        end
    endtask

    task automatic check(input logic good, input string what);
        check_in(phase, good, what);
    endtask

    // Sequencer outputs by hierarchical reference, and READY at the pin.
    task automatic expect_seq(input logic pd_n, iso_n, rdy, input string what);
        check(dut.seq.PD_N === pd_n,
              $sformatf("%s: PD_N is %b, expected %b", what, dut.seq.PD_N, pd_n));
        check(dut.seq.ISO_N === iso_n,
              $sformatf("%s: ISO_N is %b, expected %b", what, dut.seq.ISO_N, iso_n));
        check(dut.seq.RDY === rdy,
              $sformatf("%s: RDY is %b, expected %b", what, dut.seq.RDY, rdy));
    endtask

    task automatic expect_pins(input logic ready, input logic [3:0] q, input string what);
        check(READY === ready, $sformatf("%s: READY is %b, expected %b", what, READY, ready));
        check(Q === q, $sformatf("%s: Q is %h, expected %h", what, Q, q));
    endtask

    task automatic expect_q_at(input real delay, input logic [3:0] q, input string what);
        string label;
        label = phase;
        fork
            begin
                #(delay);
                check_in(label, Q === q, $sformatf("%s: Q is %h, expected %h", what, Q, q));
            end
        join_none
    endtask

    // ----------------------------------------------------------------- stimulus
    // Inputs change only 0.3 ns after a rising edge. present() sets what
    // the next rising edge samples, and tick() moves to 0.3 ns after it.
    task automatic present(input logic en, we, input logic [5:0] address,
                           input logic [3:0] data, input logic sleep);
        EN    = en;
        WE    = we;
        A     = address;
        D     = data;
        SLEEP = sleep;
    endtask

    task automatic tick();
        @(posedge CLK);
        #(SKEW);
    endtask

    task automatic idle(input int cycles, input logic sleep);
        present(1'b0, 1'b0, '0, '0, sleep);
        repeat (cycles) tick();
    endtask

    task automatic write_word(input logic [5:0] address, input logic [3:0] data);
        present(1'b1, 1'b1, address, data, 1'b0);
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        stored[address] = data;
    endtask

    task automatic read_word(input logic [5:0] address, input string what);
        present(1'b1, 1'b0, address, '0, 1'b0);
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        expect_q_at(LATE - SKEW, stored[address], $sformatf("%s, read of word %0d", what, address));
    endtask

    // Pauses the clock after the falling edge of the current cycle and
    // restarts it so that the next rising edge comes after the pause.
    task automatic stop_clock(input real pause);
        #(HALF);
        clock_on = 1'b0;
        #(pause);
        clock_on = 1'b1;
        tick();
    endtask

    // Words one address bit apart hold different data.
    function automatic logic [3:0] pattern(input logic [5:0] address, input logic [3:0] seed);
        return address[3:0] ^ {address[5:4], address[5:4]} ^ seed;
    endfunction

    // ----------------------------------------------------------------- sequences
    // At the edge E0 that samples SLEEP high the access there completes,
    // READY and ISO_N fall at the falling edge after E0, and PD_N falls at
    // E1. The task starts at E0 + 0.3 ns and ends 1 ns before E1.
    task automatic check_entry(input string what);
        expect_seq(1'b1, 1'b1, 1'b1, {what, ", after the SLEEP edge"});
        check(READY === 1'b1, {what, ": READY low after the SLEEP edge"});
        #(HALF - SKEW - 0.5);
        expect_seq(1'b1, 1'b1, 1'b1, {what, ", before the falling edge"});
        check(READY === 1'b1, {what, ": READY low before the falling edge"});
        #(1.0);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", after the falling edge"});
        #(PIN_DELAY - 0.5);
        expect_pins(1'b0, 4'h0, {what, ", isolated"});
        #(HALF - PIN_DELAY - 1.0);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", before E1"});
    endtask

    // At the edge W0 that samples SLEEP low PD_N rises. After WAKE_CYCLES
    // (1) more rising edges READY and ISO_N rise at a falling edge.
    // check_wake runs from W0 + 0.3 ns to W1 + 0.3 ns, and check_ready_rise
    // from there to the middle of the low phase.
    task automatic check_wake(input string what);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", after W0"});
        #(HALF - SKEW + 0.5);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", after the falling edge of W0"});
        #(PIN_DELAY - 0.5);
        expect_pins(1'b0, 4'h0, {what, ", waking"});
        @(posedge CLK);
        #(SKEW);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", after W1"});
    endtask

    task automatic check_ready_rise(input string what);
        #(HALF - SKEW - 0.5);
        expect_seq(1'b1, 1'b0, 1'b0, {what, ", before the falling edge of W1"});
        #(1.0);
        expect_seq(1'b1, 1'b1, 1'b1, {what, ", after the falling edge of W1"});
        #(PIN_DELAY - 0.5);
        expect_pins(1'b1, 4'h0, {what, ", awake before the first read"});
    endtask

    task automatic check_asleep(input string what);
        expect_seq(1'b0, 1'b0, 1'b0, what);
        expect_pins(1'b0, 4'h0, what);
    endtask

    // ----------------------------------------------------------------- test
    initial begin
        foreach (stored[i]) stored[i] = 'x;

        // ------------------------------------------------------------- reset
        // RST_N is low from time zero with SLEEP high, then released.
        watch_q = 1'b1;
        present(1'b0, 1'b0, '0, '0, 1'b1);
        repeat (3) tick();
        check_asleep("held in reset");
        RST_N = 1'b1;
        tick();
        check_asleep("reset released with SLEEP high");
        tick();
        check_asleep("asleep after reset");

        // ------------------------------------------------------------- power-up
        phase = "power-up";
        present(1'b0, 1'b0, '0, '0, 1'b0);
        tick();
        check_wake("power-up");
        present(1'b0, 1'b0, '0, '0, 1'b0);
        check_ready_rise("power-up");
        tick();
        expect_seq(1'b1, 1'b1, 1'b1, "power-up, first access edge");
        watch_q = 1'b0;

        // ------------------------------------------------------------- normal operation
        phase = "write and read";
        for (int i = 0; i < 64; i++)
            write_word(6'(i), pattern(6'(i), 4'h5));
        for (int i = 0; i < 64; i++)
            read_word(6'(63 - i), "pattern");
        idle(1, 1'b0);

        // A write leaves Q holding the last read, and a read directly after
        // a write returns the new data.
        read_word(6'd9, "before a write");
        write_word(6'd41, 4'hC);
        expect_q_at(LATE - SKEW, stored[9], "Q held through a write");
        read_word(6'd41, "read after write");
        write_word(6'd41, 4'h3);
        read_word(6'd41, "read after a second write");
        idle(1, 1'b0);

        // ------------------------------------------------------------- entry with a write
        // A write sampled with SLEEP completes. CLK then stops between the
        // falling edge and E1, and power-down waits for E1. A write and a
        // read presented while READY is low are ignored.
        phase = "entry with a write";
        present(1'b1, 1'b1, 6'd17, ~stored[17], 1'b1);
        stored[17] = ~stored[17];
        tick();
        present(1'b1, 1'b1, 6'd18, ~stored[18], 1'b1);
        check_entry("entry with a write");
        #(SKEW + 0.5);
        clock_on = 1'b0;
        #(300.0);
        expect_seq(1'b1, 1'b0, 1'b0, "CLK stopped before E1, still powered");
        expect_pins(1'b0, 4'h0, "CLK stopped before E1");
        clock_on = 1'b1;
        tick();
        expect_seq(1'b0, 1'b0, 1'b0, "power-down at E1");
        present(1'b1, 1'b0, 6'd17, '0, 1'b1);
        tick();
        check_asleep("read presented in power-down");
        expect_q_at(LATE - SKEW, 4'h0, "Q while asleep after a read is presented");
        present(1'b0, 1'b0, '0, '0, 1'b1);
        stop_clock(SLEEP_NS);
        check_asleep("after a long stop of CLK");
        idle(2, 1'b1);
        check_asleep("asleep with CLK running");

        // Wake with EN and WE held high across the wake edges
        phase = "wake after a write";
        present(1'b1, 1'b1, 6'd19, ~stored[19], 1'b0);
        tick();
        check_wake("wake after a write");
        present(1'b1, 1'b0, 6'd17, '0, 1'b0);
        check_ready_rise("wake after a write");
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        expect_q_at(LATE - SKEW, stored[17], "first read after wake, word written with SLEEP");
        read_word(6'd18, "word written while READY was low");
        read_word(6'd19, "word written during wake");
        for (int i = 0; i < 64; i++)
            read_word(6'(i), "retention");
        idle(1, 1'b0);

        // ------------------------------------------------------------- entry with a read
        // The read sampled with SLEEP drives Q until isolation. EN and WE
        // stay high from the SLEEP edge until READY has risen again, with
        // CLK running throughout.
        phase = "entry with a read";
        read_word(6'd33, "read before entry");
        present(1'b1, 1'b0, 6'd34, '0, 1'b1);
        tick();
        present(1'b1, 1'b1, 6'd35, ~stored[35], 1'b1);
        expect_q_at(HALF - SKEW - 1.0, stored[34], "read sampled with SLEEP, before isolation");
        check_entry("entry with a read");
        tick();
        expect_seq(1'b0, 1'b0, 1'b0, "power-down at E1 with EN and WE high");
        repeat (4) tick();
        check_asleep("asleep with EN and WE high");

        phase = "wake with EN and WE high";
        present(1'b1, 1'b1, 6'd35, ~stored[35], 1'b0);
        tick();
        check_wake("wake with EN and WE high");
        present(1'b1, 1'b0, 6'd35, '0, 1'b0);
        check_ready_rise("wake with EN and WE high");
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        expect_q_at(LATE - SKEW, stored[35], "first read after wake, word under EN and WE held high");
        read_word(6'd34, "word read with SLEEP");
        idle(1, 1'b0);

        // ------------------------------------------------------------- SLEEP high during wake
        // SLEEP falls for one edge and is high again at W1, which the
        // sequencer does not sample. READY rises for one cycle, the write
        // at W2 is taken with the SLEEP there, and power-down follows.
        phase = "SLEEP high during wake";
        idle(1, 1'b1);
        check_entry("entry before the wake toggle");
        tick();
        check_asleep("asleep before the wake toggle");
        present(1'b0, 1'b0, '0, '0, 1'b0);
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b1);
        check_wake("SLEEP high again at W1");
        present(1'b1, 1'b1, 6'd50, ~stored[50], 1'b1);
        stored[50] = ~stored[50];
        check_ready_rise("SLEEP high again at W1");
        tick();
        present(1'b1, 1'b1, 6'd51, ~stored[51], 1'b1);
        check_entry("entry at W2");
        tick();
        expect_seq(1'b0, 1'b0, 1'b0, "power-down at W3");
        idle(3, 1'b1);
        check_asleep("asleep after the wake toggle");

        // ------------------------------------------------------------- SLEEP toggled back during wake
        // SLEEP is low at W0, high at W1 and low again at W2, so the wake
        // completes and READY stays high.
        phase = "SLEEP toggled back";
        present(1'b0, 1'b0, '0, '0, 1'b0);
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b1);
        check_wake("SLEEP toggled back");
        present(1'b1, 1'b0, 6'd50, '0, 1'b0);
        check_ready_rise("SLEEP toggled back");
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        expect_q_at(LATE - SKEW, stored[50], "first read after the toggle, word written at W2");
        repeat (3) begin
            tick();
            expect_seq(1'b1, 1'b1, 1'b1, "awake after the toggle");
            check(READY === 1'b1, "READY low after the toggle");
        end
        read_word(6'd51, "word written while READY was low after W2");

        // ------------------------------------------------------------- SLEEP pulse on entry
        // SLEEP is high at E0 only. E1 still powers down, and E2 samples
        // SLEEP low and starts the wake. A read held from E1 to W1 leaves
        // Q at 0.
        phase = "SLEEP pulse";
        present(1'b0, 1'b0, '0, '0, 1'b1);
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        check_entry("SLEEP pulse");
        tick();
        expect_seq(1'b0, 1'b0, 1'b0, "SLEEP pulse, power-down at E1");
        present(1'b1, 1'b0, 6'd13, '0, 1'b0);
        tick();
        check_wake("SLEEP pulse, wake from E2");
        present(1'b1, 1'b0, 6'd63, '0, 1'b0);
        check_ready_rise("SLEEP pulse");
        tick();
        present(1'b0, 1'b0, '0, '0, 1'b0);
        expect_q_at(LATE - SKEW, stored[63], "first read after the SLEEP pulse");
        idle(1, 1'b0);

        // ------------------------------------------------------------- reset while awake
        // A reset in operation enters sleep at once, and its release wakes
        // the macro as at power-up.
        phase = "reset while awake";
        watch_q = 1'b1;
        RST_N = 1'b0;
        #(1.0);
        expect_seq(1'b0, 1'b0, 1'b0, "reset while awake");
        #(PIN_DELAY - 1.0);
        expect_pins(1'b0, 4'h0, "reset while awake");
        tick();
        tick();
        check_asleep("held in reset while awake");
        RST_N = 1'b1;
        tick();
        check_wake("release of a reset while awake");
        check_ready_rise("release of a reset while awake");
        tick();
        watch_q = 1'b0;
        write_word(6'd7, 4'h6);
        read_word(6'd7, "write and read after a reset");
        idle(2, 1'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
