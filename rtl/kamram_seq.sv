// ---------------------------------------------------------------------------
// kamram_seq.sv : power-down sequencer of the always-on domain
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module kamram_seq #(
    parameter int WAKE_CYCLES = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic PD_N,
    output logic ISO_N,
    output logic RDY
);

    localparam logic [1:0] AWAKE  = 2'd0;
    localparam logic [1:0] ENTRY  = 2'd1;
    localparam logic [1:0] ASLEEP = 2'd2;
    localparam logic [1:0] WAKING = 2'd3;

    localparam int COUNT_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;

    logic [1:0]            state;
    logic [COUNT_BITS-1:0] count;
    logic                  pd_q;
    logic                  iso_q;
    logic                  rdy_q;

    // Outputs are active low except RDY, so all-low is the sleep state.
    // A low RST_N forces it directly, because a reset held from time zero
    // gives the flip-flops no edge to act on.
    assign PD_N  = !pd_q  & RST_N;
    assign ISO_N = !iso_q & RST_N;
    assign RDY   =  rdy_q & RST_N;

    // Rising edge: state and power-down
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= ASLEEP;
            pd_q  <= 1'b1;
            count <= '0;
        end else begin
            case (state)
                AWAKE:
                    if (SLEEP)
                        state <= ENTRY;
                ENTRY: begin
                    pd_q  <= 1'b1;
                    state <= ASLEEP;
                end
                ASLEEP:
                    if (!SLEEP) begin
                        pd_q  <= 1'b0;
                        count <= '0;
                        state <= (WAKE_CYCLES == 0) ? AWAKE : WAKING;
                    end
                default:
                    if (count == COUNT_BITS'(WAKE_CYCLES - 1))
                        state <= AWAKE;
                    else
                        count <= count + 1'b1;
            endcase
        end
    end

    // Falling edge: isolation and ready
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            iso_q <= 1'b1;
            rdy_q <= 1'b0;
        end else begin
            iso_q <= (state != AWAKE);
            rdy_q <= (state == AWAKE);
        end
    end

endmodule
