`timescale 1ns/1ps

module tb_lumquad_cal;

    localparam int  RESET_CODE   = 30;
    localparam int  BASE_CURRENT = 12;
    localparam int  LOCK_CYCLES  = 48;
    localparam real PERIOD       = 1.0e9 / 318.0e3;  // ns
    localparam real TONE_MV      = 40.0;             // bp - bpn amplitude at f0
    localparam real RESOLVE      = 20.0;             // comparator decision delay, ns

    typedef enum int {TONE, STUCK_LOW, STUCK_HIGH} mode_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp_q = 1'b0;
    logic [6:0] code;
    logic       cmp_clk;
    logic       locked;

    lumquad_cal #(.RESET_CODE(RESET_CODE), .BASE_CURRENT(BASE_CURRENT)) dut (
        .clk(clk), .rst_n(rst_n), .cmp_q(cmp_q),
        .code(code), .cmp_clk(cmp_clk), .locked(locked)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // FILTER AND COMPARATOR MODEL
    // gm follows (B + code)^0.75. The phase error at a crossing is linear in 1/gm, and the
    // comparator offset shifts the rising-edge target one way and the falling-edge one the
    // other. The filter settles towards a new code with time constant tau.
    mode_t   mode = TONE;
    real     true_code = 30.0;
    real     offset_mv = 0.0;
    real     tau = 0.0;           // ns, 0 for an instant filter
    real     target_plus, target_minus;
    real     gm_start, gm_final;
    realtime code_time;
    logic [6:0] code_seen = 7'(RESET_CODE);

    function automatic real gm_of(real value);
        return (BASE_CURRENT + value) ** 0.75;
    endfunction

    function automatic real gm_now();
        if (tau <= 0.0) return gm_final;
        return gm_final + (gm_start - gm_final) * $exp(-($realtime - code_time) / tau);
    endfunction

    // The DAC and filter see a code change 1 ns late, so a decision on the edge that
    // moves the code still sees the old one.
    always @(code) code_seen <= #1 code;

    always @(code_seen) begin
        gm_start  = gm_now();
        gm_final  = gm_of(code_seen);
        code_time = $realtime;
    end

    always @(posedge cmp_clk) begin : comparator
        real gm;
        logic decision;
        gm = gm_now();
        case (mode)
            TONE:       decision = (clk === 1'b1) ? (gm > target_plus) : !(gm > target_minus);
            STUCK_LOW:  decision = 1'b0;
            default:    decision = 1'b1;
        endcase
        cmp_q <= #(RESOLVE) decision;
    end

    task automatic set_filter(real code_value, real offset_value, real tau_value, mode_t mode_value);
        real gm_true, error;
        true_code    = code_value;
        offset_mv    = offset_value;
        tau          = tau_value;
        mode         = mode_value;
        gm_true      = gm_of(true_code);
        error        = offset_mv / TONE_MV;
        target_plus  = gm_true / (1.0 + error);
        target_minus = gm_true / (1.0 - error);
        gm_start     = gm_of(code_seen);
        gm_final     = gm_start;
        code_time    = $realtime;
    endtask

    // MONITORS
    int      unknown_outputs = 0;
    int      glitches = 0;
    int      cmp_edges = 0;
    bit      armed = 0;           // set after the first reset
    bit      width_valid = 0;
    realtime last_cmp_edge = 0;

    always @(clk or code or cmp_clk or locked) begin
        #0;
        // Icarus 13 gives a false 1 for $isunknown of a mixed-width concatenation, so
        // each output is tested on its own.
        if (armed && ($isunknown(code) || $isunknown(cmp_clk) || $isunknown(locked))) begin
            unknown_outputs++;
            $display("%t unknown output code=%b cmp_clk=%b locked=%b", $realtime, code, cmp_clk, locked);
        end
    end

    // Every cmp_clk pulse must last half a period. A longer high phase means the
    // comparator missed its reset between two decisions.
    always @(cmp_clk) begin
        if (width_valid && rst_n === 1'b1 &&
            ($realtime - last_cmp_edge < 0.49 * PERIOD ||
             (cmp_clk === 1'b0 && $realtime - last_cmp_edge > 0.51 * PERIOD))) begin
            glitches++;
            $display("%t cmp_clk pulse of %0.1f ns", $realtime, $realtime - last_cmp_edge);
        end
        last_cmp_edge = $realtime;
        width_valid   = (rst_n === 1'b1);
        if (cmp_clk === 1'b1) cmp_edges++;
    end

    always @(negedge rst_n) width_valid = 0;

    // CHECKING
    int passed = 0;
    int failed = 0;
    int case_errors;
    int unknown_at_start;
    int glitches_at_start;

    task automatic check(bit condition, string message);
        if (!condition) begin
            case_errors++;
            $display("  FAIL %s", message);
        end
    endtask

    task automatic check_reset_state(string where);
        check(code === 7'(RESET_CODE), $sformatf("%s: code %0d, expected %0d", where, code, RESET_CODE));
        check(locked === 1'b0, $sformatf("%s: locked %b", where, locked));
        check(cmp_clk === 1'b0, $sformatf("%s: cmp_clk %b", where, cmp_clk));
    endtask

    task automatic apply_reset();
        @(negedge clk);
        #(0.3 * PERIOD) rst_n = 1'b0;
        #1 check_reset_state("in reset");
        armed = 1;
        repeat (3) @(posedge clk);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #(0.25 * PERIOD) rst_n = 1'b1;
    endtask

    // Codes that the two passes reach with an instant filter, and the combined code
    // worked out in real arithmetic.
    function automatic int pass_result(real target);
        int result = 0;
        for (int c = 0; c < 128; c++)
            if (gm_of(c) <= target) result = c;
        return result;
    endfunction

    function automatic real combined_real(int first, int second);
        real m, h;
        m = (first + second) / 2.0;
        h = (second - first) / 2.0;
        return m - 1.75 * h * h / (2.0 * (BASE_CURRENT + m)) + 0.5;
    endfunction

    // The real combine rounded to a code, with the DAC's top code as the limit. A result within
    // rounding noise of a half may round either way.
    function automatic bit combine_matches(int first, int second, int found);
        real expected, fraction;
        int  low, high;
        expected = combined_real(first, second);
        fraction = expected - $floor(expected);
        low      = $rtoi($floor(expected + 0.5));
        high     = low;
        if (fraction > 0.5 - 1.0e-6 && fraction < 0.5 + 1.0e-6) begin
            low  = $rtoi($floor(expected));
            high = low + 1;
        end
        if (low > 127)  low = 127;
        if (high > 127) high = 127;
        return found >= low && found <= high;
    endfunction

    task automatic start_case();
        case_errors       = 0;
        unknown_at_start  = unknown_outputs;
        glitches_at_start = glitches;
    endtask

    task automatic finish_case(string name);
        check(unknown_outputs == unknown_at_start, "unknown output");
        check(glitches == glitches_at_start, "cmp_clk pulse not half a period");
        if (case_errors == 0) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Runs one search from reset release. interrupt > 0 asserts reset that many cycles
    // into the search, at a time when cmp_clk is high, and starts again.
    // at_end cases expect a pass at an end code and check the combined code instead of the ideal one.
    task automatic lock_case(string name, real code_value, real offset_value, real tau_value,
                             int interrupt = 0, bit exact = 0, bit at_end = 0);
        int cycles, ideal, held_code, edges_at_lock, first, second;

        start_case();
        apply_reset();
        set_filter(code_value, offset_value, tau_value, TONE);
        release_reset();

        if (interrupt > 0) begin
            repeat (interrupt) @(posedge clk);
            if (interrupt > 25) @(negedge clk);
            #(0.2 * PERIOD);
            check(cmp_clk === 1'b1, "cmp_clk not high when reset is asserted");
            rst_n = 1'b0;
            #1 check_reset_state("reset during search");
            repeat (2) @(posedge clk);
            release_reset();
        end

        cycles = 0;
        while (locked !== 1'b1 && cycles < 4 * LOCK_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        check(cycles <= LOCK_CYCLES, $sformatf("locked after %0d cycles", cycles));

        ideal = $rtoi(code_value + 0.5);
        if (!at_end)
            check(code >= ideal - 1 && code <= ideal + 1,
                  $sformatf("code %0d, ideal %0d (true %0.2f)", code, ideal, code_value));

        first  = pass_result(target_plus);
        second = pass_result(target_minus);
        if (at_end)
            check(first == 0 || first == 127 || second == 0 || second == 127,
                  $sformatf("no pass at an end code (%0d and %0d)", first, second));
        if (exact || at_end)
            check(combine_matches(first, second, code),
                  $sformatf("code %0d, passes %0d and %0d, real combine %0.3f",
                            code, first, second, combined_real(first, second)));

        held_code = code;
        edges_at_lock = cmp_edges;
        repeat (20) begin
            @(posedge clk);
            #1;
            check(locked === 1'b1, "locked dropped");
            check(code === 7'(held_code), "code moved after lock");
        end
        check(cmp_edges == edges_at_lock, "cmp_clk toggled after lock");

        $display("  true %0.2f offset %0.2f mV: passes %0d and %0d, code %0d after %0d cycles",
                 code_value, offset_value, first, second, code, cycles);
        finish_case(name);
    endtask

    // The search must never lock, and must return to the reset code for its four settling
    // cycles before each new attempt.
    task automatic no_lock_case(string name, mode_t mode_value, real code_value = 30.0,
                                real offset_value = 0.0);
        int run, restarts;

        start_case();
        apply_reset();
        set_filter(code_value, offset_value, 0.0, mode_value);
        release_reset();

        run = 0;
        restarts = 0;
        repeat (6 * LOCK_CYCLES) begin
            @(posedge clk);
            #1;
            check(locked === 1'b0, "locked without a usable search");
            run = (code === 7'(RESET_CODE)) ? run + 1 : 0;
            if (run == 4) restarts++;
        end
        check(restarts >= 5, $sformatf("%0d returns to the reset code in %0d cycles", restarts, 6 * LOCK_CYCLES));

        $display("  %0d returns to the reset code", restarts);
        finish_case(name);
    endtask

    // COMBINE OVER EVERY PAIR OF PASSES
    // The search never combines passes at opposite end codes, so those two pairs are left out.
    logic [6:0] sweep_first, sweep_second, sweep_combined;

    lumquad_cal_combine #(.BASE_CURRENT(BASE_CURRENT)) combine_alone (
        .first(sweep_first), .second(sweep_second), .combined(sweep_combined)
    );

    task automatic combine_case();
        int mismatches = 0;
        start_case();
        for (int first = 0; first < 128; first++)
            for (int second = 0; second < 128; second++) begin
                if ((first == 0 && second == 127) || (first == 127 && second == 0)) continue;
                sweep_first  = 7'(first);
                sweep_second = 7'(second);
                #1;
                if ($isunknown(sweep_combined) || !combine_matches(first, second, sweep_combined)) begin
                    mismatches++;
                    if (mismatches <= 5)
                        check(0, $sformatf("passes %0d and %0d give %0d, real combine %0.3f",
                                           first, second, sweep_combined, combined_real(first, second)));
                end
            end
        check(mismatches == 0, $sformatf("%0d pairs of passes combined wrongly", mismatches));
        finish_case("combine, every pair of passes");
    endtask

    // CASES
    initial begin
        int sweep_seed;
        real sweep_code, sweep_offset;

        // zero offset across the range
        lock_case("zero offset, true 5.3",   5.3,   0.0, 1000.0);
        lock_case("zero offset, true 30.0",  30.0,  0.0, 1000.0);
        lock_case("zero offset, true 63.7",  63.7,  0.0, 1000.0);
        lock_case("zero offset, true 100.2", 100.2, 0.0, 1000.0);

        // passes several codes apart
        lock_case("+8.5 mV, true 10.0", 10.0,  8.5, 1000.0);
        lock_case("-8.5 mV, true 10.0", 10.0, -8.5, 1000.0);
        lock_case("+8.5 mV, true 30.0", 30.0,  8.5, 1000.0);
        lock_case("-8.5 mV, true 30.0", 30.0, -8.5, 1000.0);
        lock_case("+8.5 mV, true 63.7", 63.7,  8.5, 1000.0);
        lock_case("-8.5 mV, true 63.7", 63.7, -8.5, 1000.0);
        lock_case("+8.5 mV, true 85.0", 85.0,  8.5, 1000.0);
        lock_case("-8.5 mV, true 85.0", 85.0, -8.5, 1000.0);

        // no tone: the passes end at opposite end codes
        no_lock_case("no tone, decision stuck low",  STUCK_LOW);
        no_lock_case("no tone, decision stuck high", STUCK_HIGH);

        // a single pass or both at an end code, combined as they stand
        lock_case("pass 1 at code 0",   5.0,   12.0, 0.0, 0, 0, 1);
        lock_case("pass 2 at code 0",   5.0,  -12.0, 0.0, 0, 0, 1);
        lock_case("pass 1 at code 127", 120.0, -12.0, 0.0, 0, 0, 1);
        lock_case("pass 2 at code 127", 120.0,  12.0, 0.0, 0, 0, 1);
        lock_case("filter above the code range", 140.0, 0.0, 0.0, 0, 0, 1);
        lock_case("filter below the code range", -3.0,  0.0, 0.0, 0, 0, 1);

        combine_case();

        // reset in the middle of each pass
        lock_case("reset during pass 1", 45.2, 3.0, 1000.0, 12);
        lock_case("reset during pass 2", 45.2, 3.0, 1000.0, 35);

        // integer combine against real arithmetic
        sweep_seed = 7;
        for (int n = 0; n < 40; n++) begin
            sweep_code   = 6.0 + 80.0 * ($unsigned($random(sweep_seed)) % 10000) / 10000.0;
            sweep_offset = -8.5 + 17.0 * ($unsigned($random(sweep_seed)) % 10000) / 10000.0;
            lock_case($sformatf("sweep %0d", n), sweep_code, sweep_offset, 0.0, 0, 1);
        end

        $display("unknown_outputs %0d", unknown_outputs);
        $display("cmp_clk_glitches %0d", glitches);
        // The counts are the result. A $fatal here would make the harness void the run instead of
        // reading them.
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
