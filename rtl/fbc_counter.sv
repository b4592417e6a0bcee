// Feedback edge counter

module fbc_counter (
    input  logic       fbc,
    input  logic       rst_n,
    input  logic       window,
    output logic       open_rise,
    output logic       open_fall,
    output logic [6:0] count_rise,
    output logic [6:0] count_fall
);

    logic meta_rise, meta_fall;
    logic was_open_rise, was_open_fall;

    // Count rising edges
    // Each edge keeps its own synchroniser, so the two halves together resolve one count.
    always_ff @(posedge fbc or negedge rst_n) begin
        if (!rst_n) begin
            meta_rise     <= 1'b0;
            open_rise     <= 1'b0;
            was_open_rise <= 1'b0;
            count_rise    <= 7'd0;
        end else begin
            meta_rise     <= window;
            open_rise     <= meta_rise;
            was_open_rise <= open_rise;
            if (open_rise && !was_open_rise)
                count_rise <= 7'd1;
            else if (open_rise && count_rise != 7'd127)
                count_rise <= count_rise + 7'd1;
        end
    end

    // Count falling edges
    always_ff @(negedge fbc or negedge rst_n) begin
        if (!rst_n) begin
            meta_fall     <= 1'b0;
            open_fall     <= 1'b0;
            was_open_fall <= 1'b0;
            count_fall    <= 7'd0;
        end else begin
            meta_fall     <= window;
            open_fall     <= meta_fall;
            was_open_fall <= open_fall;
            if (open_fall && !was_open_fall)
                count_fall <= 7'd1;
            else if (open_fall && count_fall != 7'd127)
                count_fall <= count_fall + 7'd1;
        end
    end

endmodule
