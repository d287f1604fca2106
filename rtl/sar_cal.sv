// ----------------------------------------------------------------------------
// sar_cal.sv : successive-approximation trim of the filter bias
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_cal #(
    parameter int WAIT_CLOCKS = 32,
    parameter logic [4:0] RESET_CODE = 5'd14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       half,
    output logic       ph_rst,
    output logic       ph_inta,
    output logic       ph_join,
    output logic       ph_intb,
    output logic       strobe,
    output logic       pd,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Slots within one trial (17 clocks)
    // ------------------------------------------------------------------------
    localparam logic [4:0] SLOT_RST    = 5'd0;
    localparam logic [4:0] SLOT_INTA   = 5'd3;
    localparam logic [4:0] SLOT_JOIN   = 5'd9;
    localparam logic [4:0] SLOT_INTB   = 5'd10;
    localparam logic [4:0] SLOT_STROBE = 5'd16;

    typedef enum logic [1:0] {SETTLE, TRIAL, FINISHED} state_t;

    state_t     state;
    logic [5:0] wait_count;
    logic [4:0] slot;
    logic [2:0] bit_index;
    logic       clock_enable;
    logic       gated_clk;

    // clock gate
    // The clock stops once done is set and runs again in reset, so a reset
    // held from power-up still sees clock edges.
    assign clock_enable = (state != FINISHED) || !rst_n;

    sar_clock_gate clock_gate (
        .clk       (clk),
        .enable    (clock_enable),
        .gated_clk (gated_clk)
    );

    // sequence
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SETTLE;
            wait_count <= '0;
            slot       <= '0;
            bit_index  <= 3'd4;
            trim       <= RESET_CODE;
        end else begin
            case (state)
                SETTLE: begin
                    if (wait_count == 6'(WAIT_CLOCKS - 1)) begin
                        state <= TRIAL;
                        slot  <= SLOT_RST;
                        trim  <= 5'b10000;
                    end
                    wait_count <= wait_count + 6'd1;
                end

                TRIAL: begin
                    if (slot == SLOT_STROBE) begin
                        // A high decision means gm is above target, so the bit is cleared.
                        trim[bit_index] <= ~cmp;
                        slot <= SLOT_RST;
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        slot <= slot + 5'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // outputs
    // The half-unit cell is off during trials, so the search truncates to
    // floor(target), and on outside them, which rounds the result.
    // ph_rst also holds the replica's capacitors on the divider through the
    // settle clocks. Charged from 0 V in the first three-clock slot alone,
    // CA would start the first trial several mV short of the later trials.
    always_comb begin
        ph_rst  = ((state == SETTLE) && rst_n) || ((state == TRIAL) && (slot < SLOT_INTA));
        ph_inta = (state == TRIAL) && (slot >= SLOT_INTA) && (slot < SLOT_JOIN);
        ph_join = (state == TRIAL) && (slot == SLOT_JOIN);
        ph_intb = (state == TRIAL) && (slot >= SLOT_INTB) && (slot < SLOT_STROBE);
        strobe  = (state == TRIAL) && (slot == SLOT_STROBE);
        half    = (state != TRIAL);
        pd      = (state == FINISHED) || !rst_n;
        done    = (state == FINISHED);
    end

endmodule

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// Synthesis takes the kit's integrated clock gate, which the flow can time.
// Icarus has no kit cell models, so it runs the same latch and AND. The latch
// is open while clk is low, so the enable cannot glitch the gated clock.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic latched;

    always_latch begin
        if (!clk) latched = enable;
    end

    assign gated_clk = clk & latched;
`endif

endmodule
