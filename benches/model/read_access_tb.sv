// ---------------------------------------------------------------------------
// read_access_tb.sv : far reads of 0x5 and 0xA through the model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module read_access_tb #(
    parameter real CLK_WL_NS = 1.0,
    parameter real WL_SAE_NS = 0.5,
    parameter real SAE_Q_NS  = 0.6,
    parameter real WAKE_NS   = 20.0
);

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       SLEEP = 1'b0;
    logic       EN    = 1'b0;
    logic       WE    = 1'b0;
    logic [5:0] A     = '0;
    logic [3:0] D     = '0;
    logic [3:0] Q;
    logic       READY;

    kamram #(
        .CLK_WL_NS (CLK_WL_NS),
        .WL_SAE_NS (WL_SAE_NS),
        .SAE_Q_NS  (SAE_Q_NS),
        .WAKE_NS   (WAKE_NS)
    ) dut (.*);

    // ----------------------------------------------------------------- clock
    // Rising edges at 10 ns and every 20 ns after, as in the transistor deck
    initial begin
        #10.0;
        forever begin
            CLK = 1'b1;
            #10.0;
            CLK = 1'b0;
            #10.0;
        end
    end

    // ----------------------------------------------------------------- stored words
    // The transistor deck sets these two words by initial conditions.
    initial begin
        #1.0;
        dut.memory[6'h00] = 4'h5;
        dut.memory[6'h3f] = 4'hA;
    end

    // ----------------------------------------------------------------- pins
    // Inputs change 0.35 ns after the edges, where the deck's drivers cross.
    initial begin
        #30.35  RST_N = 1'b1;
        #80.0   EN    = 1'b1;
        #20.0   A     = 6'h3f;
        #20.0   A     = 6'h00;
        #20.0   A     = 6'h3f;
        #20.0   begin EN = 1'b0; A = 6'h00; end
        #44.65  begin $display("end %0.4f", $realtime); $finish; end
    end

    // ----------------------------------------------------------------- trace
    always @(posedge CLK) $display("clk %0.4f", $realtime);
    always @(Q[0]) $display("q0 %0.4f %b", $realtime, Q[0]);
    always @(Q[1]) $display("q1 %0.4f %b", $realtime, Q[1]);
    always @(Q[2]) $display("q2 %0.4f %b", $realtime, Q[2]);
    always @(Q[3]) $display("q3 %0.4f %b", $realtime, Q[3]);
    initial #0.5 $display("start %0.4f q %b", $realtime, Q);

endmodule
