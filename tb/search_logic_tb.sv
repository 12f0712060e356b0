// ----------------------------------------------------------------------------
// search_logic_tb.sv    self-checking bench of the offset search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_logic_tb;

    // ========================================================================
    // Constants
    // ========================================================================

    localparam real        PERIOD      = 1000.0;
    localparam real        STEP_UV     = 70.0;
    localparam int         STEPS       = 7;
    localparam int         STEP_CYCLES = 34;
    localparam int         WAIT_CYCLES = 32;
    localparam int         READY_CYCLE = 240;
    localparam int         LIMIT       = 256;
    localparam int         HOLD_CYCLES = 40;
    localparam logic [6:0] CODE_RESET  = 7'b1000000;
    localparam real        GUARD       = 1.0e9;

    // Inside this band around zero the comparator decides at random, so a
    // planted offset near a threshold may end on either neighbouring code.
    localparam real        BAND_UV     = 2.0;

    // ========================================================================
    // Device under test
    // ========================================================================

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

    integer failures  = 0;
    integer seed      = 20240611;
    real    offset_uv = 0.0;

    // ========================================================================
    // Reporting
    // ========================================================================

    task automatic fail(input string what);
        failures++;
        if (failures <= 50) $display("%12.3f ns  %s", $realtime, what);
    endtask

    task automatic expect_bit(input string name, input logic seen, input logic wanted);
        if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    task automatic expect_code(input string when, input logic [6:0] wanted);
        if (code !== wanted) fail($sformatf("code %b %s, expected %b", code, when, wanted));
    endtask

    task automatic expect_reset(input string when);
        expect_bit({"search ", when}, search, 1'b1);
        expect_bit({"short ", when},  short,  1'b1);
        expect_bit({"sample ", when}, sample, 1'b0);
        expect_bit({"ready ", when},  ready,  1'b0);
        expect_code(when, CODE_RESET);
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1.0e6;
    endfunction

    // ========================================================================
    // Analog core stand-in
    // ========================================================================

    // Input-referred residual in uV, positive when the trim code
    // over-corrects the planted offset. The half step is on during the search.
    function automatic real residual_uv(input logic [6:0] trial, input logic half_step);
        return (int'(trial) - 64) * STEP_UV - offset_uv - (half_step ? STEP_UV / 2 : 0.0);
    endfunction

    function automatic logic decide(input real residual);
        if (residual > BAND_UV)  return 1'b1;
        if (residual < -BAND_UV) return 1'b0;
        return $random(seed) & 1;
    endfunction

    // SHORT clears the SR latch. The strobe falls in the CLK-low half of a
    // cycle with SAMPLE high. In conversion the bits would come from the loop,
    // and random ones show that CODE ignores them.
    always @(negedge clk or posedge short) begin
        if (short)       bit_in <= 1'b0;
        else if (sample) bit_in <= search ? decide(residual_uv(code, 1'b1)) : $random(seed) & 1;
    end

    // ========================================================================
    // Reference model
    // ========================================================================

    // The search must end on the highest code that does not over-correct,
    // or on 0 when every code does. A residual inside the band is counted
    // as the caller chooses, which gives both accepted codes.
    function automatic int reference(input real offset, input logic band_positive);
        int  result;
        real residual;
        result = 0;
        for (int trial = 1; trial < 128; trial++) begin
            residual = (trial - 64.5) * STEP_UV - offset;
            if (residual < -BAND_UV || (residual <= BAND_UV && !band_positive)) result = trial;
        end
        return result;
    endfunction

    // ========================================================================
    // Sequence
    // ========================================================================

    // rising CLK edges after the release at which each step reads its bit,
    // counted back from READY
    function automatic int read_cycle(input int step);
        return READY_CYCLE - (STEPS - 1 - step) * STEP_CYCLES;
    endfunction

    // The first step's short runs on from reset until its 32 waiting cycles
    // start. Every later step's short is the cycle after the previous read.
    function automatic logic short_after(input int cycle);
        if (cycle < read_cycle(0) - 1 - WAIT_CYCLES) return 1'b1;
        for (int step = 0; step < STEPS - 1; step++)
            if (cycle == read_cycle(step)) return 1'b1;
        return 1'b0;
    endfunction

    function automatic logic sample_after(input int cycle);
        if (cycle >= READY_CYCLE) return 1'b1;
        for (int step = 0; step < STEPS; step++)
            if (cycle == read_cycle(step) - 1) return 1'b1;
        return 1'b0;
    endfunction

    // ========================================================================
    // Search and reset tasks
    // ========================================================================

    task automatic hold_reset;
        repeat (3) begin
            @(posedge clk);
            #1 expect_reset("with RST_N held low");
        end
    endtask

    // Releases RST_N at a falling CLK edge and follows the search edge by
    // edge, then clocks on in conversion to see that CODE is held.
    task automatic run_search(input real offset);
        logic [6:0] trial;
        int         step, ready_at, low, high;
        logic       read_bit;

        offset_uv = offset;
        low       = reference(offset, 1'b1);
        high      = reference(offset, 1'b0);
        trial     = CODE_RESET;
        step      = 0;
        ready_at  = 0;

        @(negedge clk) rst_n = 1'b1;
        #1 expect_reset("after the release");

        for (int cycle = 1; cycle <= LIMIT + HOLD_CYCLES; cycle++) begin
            @(posedge clk);
            read_bit = bit_in;
            if (step < STEPS && cycle == read_cycle(step)) begin
                trial[STEPS - 1 - step] = ~read_bit;
                if (step < STEPS - 1) trial[STEPS - 2 - step] = 1'b1;
                step++;
            end

            #1;
            if (ready === 1'b1 && ready_at == 0) ready_at = cycle;
            expect_bit($sformatf("search after edge %0d", cycle), search, cycle < READY_CYCLE);
            expect_bit($sformatf("short after edge %0d", cycle),  short,  short_after(cycle));
            expect_bit($sformatf("sample after edge %0d", cycle), sample, sample_after(cycle));
            expect_bit($sformatf("ready after edge %0d", cycle),  ready,  cycle >= READY_CYCLE);
            expect_code($sformatf("after edge %0d", cycle), trial);
        end

        if (ready_at != READY_CYCLE)
            fail($sformatf("READY after %0d cycles, expected %0d", ready_at, READY_CYCLE));
        if (ready_at == 0 || ready_at > LIMIT)
            fail($sformatf("READY after %0d cycles, beyond the %0d-cycle limit", ready_at, LIMIT));
        if (code !== 7'(low) && code !== 7'(high))
            fail($sformatf("offset %.2f uV ends on code %0d, expected %0d or %0d",
                           offset, code, low, high));
    endtask

    // RST_N at a random instant in conversion
    task automatic reset_in_conversion;
        #(uniform(0.0, 8.0 * PERIOD)) rst_n = 1'b0;
        #0.001 expect_reset("at once after RST_N fell in conversion");
        hold_reset();
    endtask

    task automatic interrupt_search(input real offset, input real after_release);
        offset_uv = offset;
        @(negedge clk) rst_n = 1'b1;
        #(after_release) rst_n = 1'b0;
        #0.001 expect_reset($sformatf("at once after RST_N fell %.3f ns into the search", after_release));
        hold_reset();
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    real beyond [12] = '{-100000.0, -20000.0, -8000.0, -5000.0, -4500.0, -4460.0,
                           4390.0,    4500.0,  5000.0,  8000.0, 20000.0, 100000.0};

    initial begin
        #1 expect_reset("from time zero, before the first CLK edge");
        #(PERIOD / 2 - 2.0) expect_reset("just before the first CLK edge");

        // every code across the range
        for (int target = 0; target < 128; target++) begin
            run_search((target - 64) * STEP_UV + uniform(-0.45, 0.45) * STEP_UV);
            reset_in_conversion();
        end

        // range ends and beyond
        foreach (beyond[index]) begin
            run_search(beyond[index]);
            reset_in_conversion();
        end

        // decision thresholds, inside the random band
        for (int index = 0; index < 40; index++) begin
            int threshold;
            threshold = (index < 6) ? ((index < 3) ? index + 1 : 124 + index - 3)
                                    : 1 + $unsigned($random(seed)) % 127;
            run_search((threshold - 64.5) * STEP_UV + uniform(-BAND_UV, BAND_UV));
            reset_in_conversion();
        end

        // random offsets over +-5 mV
        for (int index = 0; index < 40; index++) begin
            run_search(uniform(-5000.0, 5000.0));
            reset_in_conversion();
        end

        // RST_N in the middle of a search, then a fresh search
        for (int index = 0; index < 24; index++) begin
            real after_release;
            if (index % 3 == 2)
                after_release = (1 + $unsigned($random(seed)) % (READY_CYCLE - 1)) * PERIOD - PERIOD / 2;
            else
                after_release = uniform(1.0, READY_CYCLE * PERIOD - 1.0);
            interrupt_search(uniform(-4000.0, 4000.0), after_release);
            run_search(uniform(-4500.0, 4500.0));
            reset_in_conversion();
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // A hung bench counts as a failure.
    initial begin
        #(GUARD);
        fail("simulation-time guard reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
