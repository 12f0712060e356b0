// ----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of the search logic around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // ========================================================================
    // Constants
    // ========================================================================

    localparam real PERIOD   = 1000.0;
    localparam int  INSTANTS = 400;
    localparam int  SPAN_PS  = 260_000_000;
    localparam real GUARD    = 1.0e9;

    // ========================================================================
    // Device under test
    // ========================================================================

    // RST_N starts low through its initialiser, which gives no falling edge,
    // as the logic sees it in d_cosim.
    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       bit_in = 1'b0;
    logic       search, short, sample, ready;
    logic [6:0] code;

    search_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_in),
        .search (search),
        .short  (short),
        .sample (sample),
        .code   (code),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer unknown = 0;
    integer seed    = 7919;

    // comparator stand-in
    always @(negedge clk) bit_in <= $random(seed) & 1;

    // ========================================================================
    // Checks
    // ========================================================================

    // A reduction XOR is X when any bit is X or Z.
    task automatic check(input string when);
        if ((^{search, short, sample, code, ready}) === 1'bx) begin
            unknown++;
            if (unknown <= 50)
                $display("%12.3f ns  unknown output %s: search %b short %b sample %b code %b ready %b",
                         $realtime, when, search, short, sample, code, ready);
        end
    endtask

    always @(negedge clk) if (rst_n === 1'b1) check("while running");

    // 1 ps before the next rising CLK edge
    task automatic check_before_edge(input string when);
        real phase;
        phase = $realtime - PERIOD / 2 - PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD);
        #(PERIOD - phase - 0.001) check(when);
    endtask

    // ========================================================================
    // Assertion instants
    // ========================================================================

    // Spread over the search and the start of conversion. Every second
    // instant is moved onto a rising or a falling CLK edge.
    function automatic real instant(input int index);
        real after_release;
        after_release = ($unsigned($random(seed)) % SPAN_PS) / 1000.0;
        case (index % 4)
            1:       after_release = $floor(after_release / PERIOD) * PERIOD + PERIOD / 2;
            3:       after_release = $floor(after_release / PERIOD) * PERIOD + PERIOD;
            default: ;
        endcase
        return after_release;
    endfunction

    initial begin
        #0.001 check("at time zero");
        #(PERIOD / 2 - 0.002) check("before the first CLK edge");

        for (int index = 0; index < INSTANTS; index++) begin
            real after_release;
            after_release = instant(index);

            repeat (2) @(posedge clk);
            @(negedge clk) rst_n = 1'b1;
            #(after_release) rst_n = 1'b0;
            #0.001 check($sformatf("after RST_N fell %.3f ns after release", after_release));
            check_before_edge($sformatf("before the edge after RST_N fell %.3f ns after release", after_release));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // A hung bench counts as an unknown output.
    initial begin
        #(GUARD);
        unknown++;
        $display("simulation-time guard reached");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
