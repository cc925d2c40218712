// keeprail encoder

// The count and add may take COUNT_WAIT clocks, because below the Liberty
// range they outgrow one cycle (74 ns at 0.6 V, sf, -40 C in ngspice). At
// 0.6 V, ss, -40 C the clock must still be slowed, as the datasheet states.
module keeprail_encoder #(parameter int TAPS = 64, parameter int WAIT = 2, parameter int COUNT_WAIT = 4) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            done,     // asynchronous to clk
    input  logic [TAPS-1:0] therm,
    input  logic [5:0]      trim,     // signed
    output logic [6:0]      code,
    output logic            valid);

    localparam int COUNT_BITS = $clog2(TAPS + 1);
    localparam int SUM_BITS = ((COUNT_BITS > 7) ? COUNT_BITS : 7) + 2;
    localparam int LONGEST_WAIT = (WAIT > COUNT_WAIT) ? WAIT : COUNT_WAIT;
    localparam int WAIT_BITS = (LONGEST_WAIT > 1) ? $clog2(LONGEST_WAIT + 1) : 1;

    typedef enum logic [2:0] {IDLE, SETTLE, LOAD, ENCODE, HOLD} state_t;

    // Second clock domain: done clocks this flop, so the SDC must declare done
    // as a clock and the synchronisers below as its crossing. The flop toggles
    // on every rising edge of done, so a pulse shorter than one clk period, high
    // or low, still leaves a change for the clk domain to see.
    logic done_toggle;

    always_ff @(posedge done or negedge rst_n)
        if (!rst_n)
            done_toggle <= 1'b0;
        else
            done_toggle <= ~done_toggle;

    // synchronise done and its toggle
    logic [1:0] toggle_sync;
    logic [1:0] level_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= 2'b00;
            level_sync <= 2'b00;
        end else begin
            toggle_sync <= {toggle_sync[0], done_toggle};
            level_sync <= {level_sync[0], done};
        end

    logic toggle_taken;
    logic new_edge;
    logic done_synced;

    assign new_edge = toggle_sync[1] != toggle_taken;
    assign done_synced = level_sync[1];

    // remove single bubbles
    logic [TAPS-1:0] therm_held;
    logic [TAPS+1:0] padded;
    logic [TAPS-1:0] cleaned;

    assign padded = {1'b0, therm_held, 1'b1};

    always_comb
        for (int i = 0; i < TAPS; i++)
            cleaned[i] = (padded[i] & padded[i + 1]) | (padded[i + 1] & padded[i + 2])
                       | (padded[i] & padded[i + 2]);

    // count ones
    logic [COUNT_BITS-1:0] ones;

    always_comb begin
        ones = '0;
        for (int i = 0; i < TAPS; i++)
            ones = ones + cleaned[i];
    end

    // add trim and saturate
    logic signed [SUM_BITS-1:0] sum;
    logic [6:0] saturated;

    assign sum = $signed({{(SUM_BITS - COUNT_BITS){1'b0}}, ones})
               + $signed({{(SUM_BITS - 6){trim[5]}}, trim});

    assign saturated = sum[SUM_BITS-1] ? 7'd0
                     : (|sum[SUM_BITS-2:7]) ? 7'd127
                     : sum[6:0];

    // The load enable of the 64 therm flops comes straight from a flop,
    // because below 0.8 V a decoded enable is the encoder's slowest path.
    logic load;

    // hold therm
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            therm_held <= '0;
        else if (load)
            therm_held <= therm;

    // sequence the conversion
    state_t state;
    logic [WAIT_BITS-1:0] wait_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            toggle_taken <= 1'b0;
            wait_count <= '0;
            load <= 1'b0;
            code <= 7'd0;
            valid <= 1'b0;
        end else
            case (state)
                IDLE:
                    if (new_edge) begin
                        toggle_taken <= toggle_sync[1];
                        wait_count <= WAIT_BITS'(WAIT);
                        state <= SETTLE;
                    end

                // let therm settle
                SETTLE:
                    if (wait_count == '0) begin
                        load <= 1'b1;
                        state <= LOAD;
                    end else
                        wait_count <= wait_count - 1'b1;

                LOAD: begin
                    load <= 1'b0;
                    wait_count <= WAIT_BITS'(COUNT_WAIT - 1);
                    state <= ENCODE;
                end

                // let the count and add settle
                ENCODE:
                    if (wait_count == '0) begin
                        code <= saturated;
                        valid <= 1'b1;
                        state <= HOLD;
                    end else
                        wait_count <= wait_count - 1'b1;

                // Drop valid on a new rising edge too, because a low gap in
                // done shorter than a clock can pass level_sync unseen.
                HOLD:
                    if (!done_synced || new_edge) begin
                        valid <= 1'b0;
                        state <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase

endmodule
