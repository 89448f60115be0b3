// ============================================================================
// sar_cal.sv                  power-up trim search of the discriminator
// ============================================================================

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] trim,
    output logic       half,
    output logic       rst,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        START,
        SEARCH,
        CHECK,
        HOLD
    } state_t;

    localparam logic [2:0] DECIDE       = 3'd4;
    localparam logic [2:0] RELEASE_WAIT = 3'd5;

    state_t     state;
    logic [2:0] cycle;
    logic [4:0] bit_mask;
    logic       comp_meta;
    logic       comp_sync;

    // Comparator synchroniser
    // The first stage samples on the falling edge, which gives the
    // discriminator three and a half cycles to settle after a code change
    // and still leaves half a cycle for the flop to resolve.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            comp_meta <= 1'b0;
        else
            comp_meta <= comp;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            comp_sync <= 1'b0;
        else
            comp_sync <= comp_meta;

    // Cycle counter
    // Each decision takes the fifth edge after the code changed. The first
    // one waits six more, so that csa_out has settled from the reset release
    // for seven and a half cycles when comp is sampled.
    logic [2:0] wait_length;
    logic       decide;

    always_comb wait_length = (state == START) ? RELEASE_WAIT : DECIDE;
    always_comb decide      = (cycle == wait_length);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 3'd0;
        else if (decide || state == HOLD)
            cycle <= 3'd0;
        else
            cycle <= cycle + 3'd1;
    end

    // Search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= START;
            bit_mask <= 5'b10000;
            trim     <= 5'b10000;
            half     <= 1'b1;
            rst      <= 1'b1;
            done     <= 1'b0;
        end else begin
            case (state)
                START: begin
                    rst <= 1'b0;
                    if (decide)
                        state <= SEARCH;
                end

                SEARCH: begin
                    if (decide) begin
                        trim     <= (comp_sync ? trim : trim & ~bit_mask) | (bit_mask >> 1);
                        bit_mask <= bit_mask >> 1;
                        if (bit_mask[0])
                            state <= CHECK;
                    end
                end

                // Repeat the test at the final code and step down one code
                // if the comparator now disagrees with the kept bits. The
                // half unit goes off with the same edge.
                CHECK: begin
                    if (decide) begin
                        if (!comp_sync && trim != 5'd0)
                            trim <= trim - 5'd1;
                        half  <= 1'b0;
                        done  <= 1'b1;
                        state <= HOLD;
                    end
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
