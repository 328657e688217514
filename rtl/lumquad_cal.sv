// Two-pass phase search that sets the filter's gm code against the reference tone.
`timescale 1ns/1ps

module lumquad_cal #(
    parameter int RESET_CODE   = 30,  // 318 kHz at typical
    parameter int BASE_CURRENT = 12   // DAC base current in LSB
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    output logic [6:0] code,
    output logic       cmp_clk,
    output logic       locked
);

    typedef enum logic [2:0] {SETTLE, PASS1, PASS2, COMBINE, HOLD} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       run_n;
    logic [1:0] count;        // settle count, then cycle within a bit
    logic [6:0] trial;        // one-hot bit under test
    logic [6:0] first;        // pass 1 result
    logic       fall_sample;  // pass 1 decision, taken half a period after the comparator fires
    logic       fire_rise;
    logic       fire_fall;

    // RESET SYNCHRONIZER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // DECISION
    logic       too_large;
    logic [6:0] decided;
    logic       no_tone;

    assign too_large = (state == PASS1) ? fall_sample : ~cmp_q;
    assign decided   = too_large ? (code & ~trial) : code;

    // Only passes that end at opposite end codes mean that no tone is there. A single pass at an end code
    // comes from a large offset and is combined as it stands, because a retry would not fit the lock time.
    assign no_tone = ((first == 7'd0) && (decided == 7'd127)) || ((first == 7'd127) && (decided == 7'd0));

    // COMBINE IN 1/GM
    logic [6:0] combined;

    lumquad_cal_combine #(.BASE_CURRENT(BASE_CURRENT)) combine (
        .first(first), .second(code), .combined(combined)
    );

    // SEARCH
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state  <= SETTLE;
            count  <= 2'd2;  // the synchronizer has used two of the four settling cycles
            trial  <= 7'd0;
            first  <= 7'd0;
            code   <= 7'(RESET_CODE);
            locked <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 2'd1;
                    if (count == 2'd3) begin
                        state <= PASS1;
                        count <= 2'd0;
                        trial <= 7'b1000000;
                        code  <= 7'b1000000;
                    end
                end

                PASS1, PASS2: begin
                    count <= count + 2'd1;
                    if (count == 2'd2) begin
                        count <= 2'd0;
                        trial <= trial >> 1;
                        code  <= decided | (trial >> 1);
                        if (trial[0]) begin
                            if (state == PASS1) begin
                                state <= PASS2;
                                first <= decided;
                                trial <= 7'b1000000;
                                code  <= 7'b1000000;
                            end else if (no_tone) begin
                                state <= SETTLE;
                                code  <= 7'(RESET_CODE);
                            end else begin
                                state <= COMBINE;
                                code  <= decided;
                            end
                        end
                    end
                end

                COMBINE: begin
                    state <= HOLD;
                    code  <= combined;
                end

                HOLD: locked <= 1'b1;

                default: state <= SETTLE;
            endcase
        end
    end

    // PASS 1 CAPTURE
    always_ff @(negedge clk or negedge run_n)
        if (!run_n)         fall_sample <= 1'b0;
        else if (fire_rise) fall_sample <= cmp_q;

    // COMPARATOR CLOCK
    // fire_rise changes only on falling edges and fire_fall only on rising edges, so each
    // term of cmp_clk switches while its own clock phase is low. fire_fall also follows
    // the state a cycle late, which leaves a full low period between the passes, and the
    // two are never set together. cmp_clk therefore has no runt pulse at a pass change.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) fire_rise <= 1'b0;
        else        fire_rise <= (state == PASS1);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) fire_fall <= 1'b0;
        else        fire_fall <= (state == PASS2);

    assign cmp_clk = (fire_rise & clk) | (fire_fall & ~clk);

endmodule


// Combined code of two passes, taken in 1/gm with half an LSB of centring.
module lumquad_cal_combine #(
    parameter int BASE_CURRENT = 12  // DAC base current in LSB
) (
    input  logic [6:0] first,
    input  logic [6:0] second,
    output logic [6:0] combined
);

    localparam int SPAN_BITS = $clog2(2 * BASE_CURRENT + 255);
    localparam int NUM_BITS  = SPAN_BITS + 11;

    // code = round(m - 1.75 h^2 / (2 (B + m)) + 1/2) with m = S/2, h = D/2, S = c1 + c2, D = c2 - c1.
    // Rounding adds another half, so code = floor(N / (16 A)) with A = 2B + S and
    // N = 8 (S + 2) A - 7 D^2. N is positive for every pair of passes, and seven restoring
    // steps on floor(N / 16) / A give the quotient exactly up to 127. Both passes at 127
    // give 128, which the steps saturate to 127.
    logic [7:0]           sum;
    logic [6:0]           spread;
    logic [SPAN_BITS-1:0] span;
    logic [NUM_BITS-1:0]  numerator;
    logic [NUM_BITS-1:0]  remainder;
    logic [NUM_BITS-1:0]  divisor;

    always_comb begin
        sum       = {1'b0, first} + {1'b0, second};
        spread    = (second > first) ? second - first : first - second;
        span      = sum + SPAN_BITS'(2 * BASE_CURRENT);
        numerator = (((sum + 2) * span) << 3) - 7 * spread * spread;
        divisor   = span;
        remainder = numerator >> 4;
        for (int i = 6; i >= 0; i--) begin
            combined[i] = remainder >= (divisor << i);
            if (combined[i]) remainder = remainder - (divisor << i);
        end
    end

endmodule
