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

    typedef enum logic [2:0] {
        START,
        SEARCH,
        CHECK,
        FINISH,
        HOLD
    } state_t;

    localparam logic [2:0] DECIDE       = 3'd5;
    localparam logic [2:0] RELEASE_WAIT = 3'd2;

    state_t     state;
    logic [2:0] cycle;
    logic [4:0] bit_mask;
    logic       comp_meta;
    logic       comp_sync;

    // Comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end
    end

    // Cycle counter
    // Each decision samples comp_sync at the sixth edge after the code
    // changed, which leaves four cycles of settling ahead of the two
    // synchroniser stages. The released reset leaves csa_out and the
    // discriminator settling for about half a microsecond, so the first
    // decision waits two more cycles than the others.
    logic [2:0] wait_length;
    logic       decide;

    always_comb wait_length = (state == START) ? RELEASE_WAIT : DECIDE;
    always_comb decide      = (cycle == wait_length);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 3'd0;
        else if (decide || state == FINISH || state == HOLD)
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
                // if the comparator now disagrees with the kept bits.
                CHECK: begin
                    if (decide) begin
                        if (!comp_sync && trim != 5'd0)
                            trim <= trim - 5'd1;
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    half  <= 1'b0;
                    done  <= 1'b1;
                    state <= HOLD;
                end

                default: state <= HOLD;
            endcase
        end
    end

endmodule
