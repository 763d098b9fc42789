// ---------------------------------------------------------------------------
// kamram.sv : real-number model of the KAMRAM macro
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module kamram #(
    parameter int  WAKE_CYCLES = 1,

    // Typical corner, tt 1.80 V 27 C, fitted by `signoff sim
    // signoff/kamram.toml model --corner tt` on the work tree of 91f28ea
    parameter real CLK_WL_NS   = 1.018,
    parameter real WL_SAE_NS   = 0.356,
    parameter real SAE_Q_NS    = 1.222,
    parameter real WAKE_NS     = 3.38,
    parameter real PD_UA       = 5.03e-5,
    parameter real IDLE_UA     = 23.6,
    parameter real ACTIVE_UA   = 144.1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SLEEP,
    input  logic       EN,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    output logic       READY
);

    // ----------------------------------------------------------------- read timing
    localparam real SAE_NS    = CLK_WL_NS + WL_SAE_NS;
    localparam real ACCESS_NS = CLK_WL_NS + WL_SAE_NS + SAE_Q_NS;

    // ----------------------------------------------------------------- sequencer
    logic pd_n;
    logic iso_n;
    logic rdy;

    kamram_seq #(.WAKE_CYCLES(WAKE_CYCLES)) seq (
        .CLK   (CLK),
        .RST_N (RST_N),
        .SLEEP (SLEEP),
        .PD_N  (pd_n),
        .ISO_N (iso_n),
        .RDY   (rdy)
    );

    assign READY = rdy;

    // ----------------------------------------------------------------- periphery supply
    // VVDD counts as back WAKE_NS after power-down is released. Until then
    // an access gives X.
    real  power_on_ns = 0.0;
    logic supply_up   = 1'b0;

    task automatic supply_return(input real started_ns);
        #(WAKE_NS);
        if (pd_n === 1'b1 && power_on_ns == started_ns)
            supply_up = 1'b1;
    endtask

    always @(pd_n) begin
        supply_up = 1'b0;
        if (pd_n === 1'b1) begin
            power_on_ns = $realtime;
            fork supply_return(power_on_ns); join_none
        end
    end

    // ----------------------------------------------------------------- array
    logic [3:0] memory [64];

    initial
        foreach (memory[word])
            memory[word] = 'x;

    // ----------------------------------------------------------------- access decode
    logic taken;
    logic undefined;

    always_comb begin
        taken     = (EN === 1'b1) && (rdy === 1'b1);
        undefined = (rdy === 1'b1) && ((EN !== 1'b0 && EN !== 1'b1)
                  || (EN === 1'b1 && ($isunknown(WE) || $isunknown(A) || !supply_up)));
    end

    // ----------------------------------------------------------------- output latch
    // Every read gets a number. A later edge or isolation retires it, so a
    // read overtaken by a short cycle ends in X and one cut by sleep in 0.
    int unsigned read_number = 0;
    logic        read_open   = 1'b0;

    task automatic deliver(input int unsigned number, input logic [3:0] word);
        #(SAE_NS);
        if (number == read_number && iso_n === 1'b1)
            Q = 'x;
        #(ACCESS_NS - SAE_NS);
        if (number == read_number && iso_n === 1'b1) begin
            Q = word;
            read_open = 1'b0;
        end
    endtask

    always @(iso_n) begin
        if (iso_n !== 1'b1) begin
            read_number++;
            read_open = 1'b0;
            Q = '0;
        end
    end

    initial Q = '0;

    // ----------------------------------------------------------------- access
    // A cycle shorter than the access cuts precharge and the word-line
    // pulse, so its access and any read still open are undefined.
    real  last_edge_ns = -1.0e9;
    logic short_cycle;
    logic bad;

    always @(posedge CLK) begin
        short_cycle  = ($realtime - last_edge_ns) < ACCESS_NS;
        last_edge_ns = $realtime;
        bad          = undefined || (taken && short_cycle);

        if (read_open) begin
            read_number++;
            read_open = 1'b0;
            if (iso_n === 1'b1)
                Q = 'x;
        end

        // write, where an unknown address may have hit any word
        if (bad && WE !== 1'b0) begin
            if ($isunknown(A))
                foreach (memory[word])
                    memory[word] = 'x;
            else
                memory[A] = 'x;
        end else if (taken && WE === 1'b1) begin
            memory[A] = D;
        end

        // read
        if (bad && WE !== 1'b1) begin
            read_number++;
            read_open = 1'b1;
            fork deliver(read_number, 4'bxxxx); join_none
        end else if (taken && WE === 1'b0) begin
            read_number++;
            read_open = 1'b1;
            fork deliver(read_number, memory[A]); join_none
        end
    end

    // ----------------------------------------------------------------- supply current
    real idd_ua = PD_UA;

    always @(posedge CLK or pd_n) begin
        if (pd_n !== 1'b1)
            idd_ua = PD_UA;
        else if (taken)
            idd_ua = ACTIVE_UA;
        else
            idd_ua = IDLE_UA;
    end

endmodule
