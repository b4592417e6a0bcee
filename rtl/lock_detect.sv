// Lock and loss-of-lock detection

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic       win,
    input  logic [3:0] clean_cycles,
    output logic       lock,
    output logic       loss
);

    logic [3:0] clean;
    logic       win_last;

    // Count clean cycles, then watch for two wide ones in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean    <= 4'd0;
            win_last <= 1'b0;
            lock     <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!tracking) begin
                clean    <= 4'd0;
                win_last <= 1'b0;
                lock     <= 1'b0;
            end else if (lock) begin
                win_last <= win;
                if (win && win_last) begin
                    lock     <= 1'b0;
                    loss     <= 1'b1;
                    win_last <= 1'b0;
                end
            end else if (win) begin
                clean <= 4'd0;
            end else if ({1'b0, clean} + 5'd1 >= {1'b0, clean_cycles}) begin
                clean <= 4'd0;
                lock  <= 1'b1;
            end else begin
                clean <= clean + 4'd1;
            end
        end
    end

endmodule
