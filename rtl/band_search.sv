// Binary band search

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       active,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic [7:0] count,
    output logic       count_start,
    output logic [3:0] band,
    output logic       done,
    output logic       fail
);

    localparam logic [7:0] TARGET = 8'd32;
    localparam logic [7:0] FAST_LIMIT = 8'd35;
    // Code 15 gains only 12% from vmid to the window's top, so it fails two counts below the target
    localparam logic [7:0] SLOW_LIMIT = 8'd30;
    // The window opens two cycles after the settle and counts from the third fbc edge after
    // that, so the ring has at least five REF cycles at each new code before its first count.
    localparam logic [1:0] SETTLE_LAST = 2'd0;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t     state;
    logic [1:0] timer;
    logic [3:0] code;
    logic [3:0] step;
    logic [7:0] below;
    logic [7:0] above;
    logic [7:0] below_error, above_error;
    logic       keep_above;
    logic [3:0] final_code;
    logic [7:0] final_count;
    logic       keep;
    logic [3:0] kept_code;

    // Keep the bit under trial when its count is at most the target
    assign keep      = count <= TARGET;
    assign kept_code = keep ? code | step : code;

    // Nearer of codes c and c+1
    // Code c+1 was the last trial dropped, so its count is already held in above.
    assign below_error = below >= TARGET ? below - TARGET : TARGET - below;
    assign above_error = above >= TARGET ? above - TARGET : TARGET - above;
    assign keep_above  = code != 4'd15 && above_error < below_error;
    assign final_code  = keep_above ? code + 4'd1 : code;
    assign final_count = keep_above ? above : below;

    // Search steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= 2'd0;
            code        <= 4'd0;
            step        <= 4'd0;
            below       <= 8'd0;
            above       <= 8'd0;
            band        <= 4'd0;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            if (start) begin
                state <= SETTLE;
                timer <= 2'd0;
                code  <= 4'd0;
                step  <= 4'b1000;
                below <= 8'd0;
                above <= 8'd0;
                band  <= 4'b1000;
                fail  <= 1'b0;
            end else if (!active) begin
                state <= IDLE;
            end else begin
                case (state)
                    SETTLE: begin
                        if (timer != SETTLE_LAST)
                            timer <= timer + 2'd1;
                        else if (!count_busy && !count_start) begin
                            count_start <= 1'b1;
                            state       <= COUNT;
                        end
                    end
                    COUNT: begin
                        if (count_done) begin
                            timer <= 2'd0;

                            // Count code 0 when every bit was dropped
                            if (step == 4'd0) begin
                                below <= count;
                                state <= DECIDE;
                            end else begin
                                code <= kept_code;
                                if (keep)
                                    below <= count;
                                else
                                    above <= count;
                                step <= step >> 1;
                                if (step != 4'b0001) begin
                                    band  <= kept_code | (step >> 1);
                                    state <= SETTLE;
                                end else if (kept_code == 4'd0) begin
                                    band  <= 4'd0;
                                    state <= SETTLE;
                                end else begin
                                    state <= DECIDE;
                                end
                            end
                        end
                    end
                    DECIDE: begin
                        band  <= final_code;
                        done  <= 1'b1;
                        fail  <= (final_code == 4'd0 && final_count > FAST_LIMIT)
                              || (final_code == 4'd15 && final_count < SLOW_LIMIT);
                        state <= IDLE;
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
