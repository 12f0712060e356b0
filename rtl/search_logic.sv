// ----------------------------------------------------------------------------
// search_logic.sv    start-up offset search for the first opamp
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_logic #(
    parameter int WAIT_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic       search,
    output logic       short,
    output logic       sample,
    output logic [6:0] code,
    output logic       ready
);

    localparam logic [6:0] CODE_RESET = 7'b1000000;

    // ========================================================================
    // Reset synchroniser
    // ========================================================================

    // asserted at once, released two edges after rst_n rises
    logic [1:0] rst_sync;
    logic       rst_n_int;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_int = rst_sync[1];

    // ========================================================================
    // Successive approximation
    // ========================================================================

    logic       search_q, short_q, sample_q, ready_q;
    logic [6:0] code_q;
    logic [5:0] count;
    logic [2:0] position;

    // A step is 34 cycles: the short for one cycle, 32 cycles of open-loop
    // gain, then one cycle with sample high, whose CLK-low half strobes the
    // comparator. The edge after it reads the bit and starts the next step.
    always_ff @(posedge clk or negedge rst_n_int) begin
        if (!rst_n_int) begin
            search_q <= 1'b1;
            short_q  <= 1'b1;
            sample_q <= 1'b0;
            code_q   <= CODE_RESET;
            ready_q  <= 1'b0;
            count    <= '0;
            position <= 3'd6;
        end else if (search_q) begin
            short_q  <= 1'b0;
            sample_q <= (count == 6'(WAIT_CYCLES));
            count    <= count + 6'd1;

            if (count == 6'(WAIT_CYCLES + 1)) begin
                // positive output: the code under test is too high
                code_q[position] <= ~bit_in;
                count            <= '0;
                if (position == 3'd0) begin
                    search_q <= 1'b0;
                    sample_q <= 1'b1;
                    ready_q  <= 1'b1;
                end else begin
                    code_q[position - 3'd1] <= 1'b1;
                    position                <= position - 3'd1;
                    short_q                 <= 1'b1;
                    sample_q                <= 1'b0;
                end
            end
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    // The reset level also acts here, so every output holds its reset value
    // while rst_n is low, from power-up and before any clock edge.
    assign search = search_q | ~rst_n;
    assign short  = short_q  | ~rst_n;
    assign sample = sample_q &  rst_n;
    assign ready  = ready_q  &  rst_n;
    assign code   = rst_n ? code_q : CODE_RESET;

endmodule
