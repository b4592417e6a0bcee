// Controller reset test

module reset_test;

    localparam int BITS = 21;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       fbc = 1'bx;
    logic       win = 1'bx;
    logic [7:0] reg_rdata;
    logic       lock;
    logic [3:0] band;
    logic       sel14, div3, bypass34, ring_en, cp_en, vc_preset, int_hold, div_rst;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    int              checks = 0;
    int              total;

    controller dut (.*);

    assign outputs = {reg_rdata, lock, band, sel14, div3, bypass34, ring_en, cp_en, vc_preset,
                      int_hold, div_rst};

    // Note every output bit that is unknown or floating
    task automatic check(input string where);
        int found = 0;
        for (int i = 0; i < BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown[i] = 1'b1;
                found++;
            end
        end
        checks++;
        $display("%-34s outputs %b, unknown bits %0d", where, outputs, found);
    endtask

    task automatic cycle;
        #5 ref_clk = 1'b1;
        #5 ref_clk = 1'b0;
    endtask

    initial begin
        // Assert reset from an unknown level with no clock, so the asynchronous reset acts alone
        #1 rst_n = 1'b0;
        #1 check("reset, before any REF edge");

        // Reset with REF running and the core's returns unknown
        repeat (4) cycle();
        check("reset, after 4 REF cycles");

        // Release between edges, then run with the core's returns known
        #2 rst_n = 1'b1;
        fbc = 1'b0;
        win = 1'b0;
        check("release");
        for (int n = 1; n <= 8; n++) begin
            cycle();
            fbc = ~fbc;
            if (n == 1 || n == 8)
                check($sformatf("%0d REF cycles after release", n));
        end

        // Read every address
        for (int address = 0; address < 8; address++) begin
            reg_addr = address[2:0];
            cycle();
            check($sformatf("read of address %0d", address));
        end

        total = 0;
        for (int i = 0; i < BITS; i++)
            total += unknown[i];
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
