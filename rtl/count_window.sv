// Count window control

module count_window (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       open_rise,
    input  logic       open_fall,
    input  logic [6:0] count_rise,
    input  logic [6:0] count_fall,
    output logic       window,
    output logic       busy,
    output logic       done,
    output logic [7:0] count
);

    localparam logic [4:0] WINDOW_LAST = 5'd31;
    localparam logic [4:0] CLOSE_LIMIT = 5'd15;

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

    state_t     state;
    logic [4:0] timer;
    logic       opened;
    logic       ack_rise, ack_fall;

    sync2 rise_ack (.clk(clk), .rst_n(rst_n), .d(open_rise), .q(ack_rise));
    sync2 fall_ack (.clk(clk), .rst_n(rst_n), .d(open_fall), .q(ack_fall));

    assign busy = state != IDLE;

    // Open for 32 cycles, then wait for the counter side to close
    // The counts are read only once both halves have acknowledged the stop. A window that
    // never opened, or one that does not close within CLOSE_LIMIT cycles, reads zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            timer  <= 5'd0;
            opened <= 1'b0;
            window <= 1'b0;
            done   <= 1'b0;
            count  <= 8'd0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state  <= OPEN;
                        timer  <= 5'd0;
                        opened <= 1'b0;
                        window <= 1'b1;
                    end
                end
                OPEN: begin
                    timer  <= timer + 5'd1;
                    opened <= opened || ack_rise || ack_fall;
                    if (timer == WINDOW_LAST) begin
                        state  <= CLOSE;
                        timer  <= 5'd0;
                        window <= 1'b0;
                    end
                end
                CLOSE: begin
                    timer <= timer + 5'd1;
                    if (!ack_rise && !ack_fall) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= opened ? {1'b0, count_rise} + {1'b0, count_fall} : 8'd0;
                    end else if (timer == CLOSE_LIMIT) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= 8'd0;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
