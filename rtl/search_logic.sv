// ----------------------------------------------------------------------------
// search_logic.sv    start-up offset search for the first opamp
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_logic #(
    parameter int STEP_CYCLES = 33
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic       search,
    output logic       short,
    output logic [6:0] code,
    output logic       ready
);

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

    logic [5:0] count;
    logic [2:0] position;

    // Under reset the opamp is held in the search set-up with its outputs
    // shorted, so the first step starts from a settled state.
    always_ff @(posedge clk or negedge rst_n_int) begin
        if (!rst_n_int) begin
            search   <= 1'b1;
            short    <= 1'b1;
            code     <= 7'b1000000;
            ready    <= 1'b0;
            count    <= '0;
            position <= 3'd6;
        end else if (search) begin
            if (count == 6'(STEP_CYCLES - 1)) begin
                // positive output: the code under test is too high
                code[position] <= ~bit_in;
                count          <= '0;
                if (position == 3'd0) begin
                    search <= 1'b0;
                    ready  <= 1'b1;
                end else begin
                    code[position - 3'd1] <= 1'b1;
                    position              <= position - 3'd1;
                    short                 <= 1'b1;
                end
            end else begin
                count <= count + 6'd1;
                short <= 1'b0;
            end
        end
    end

endmodule
