// Controller on a recorded detector flag

module win_replay;

    localparam int MOST = 1024;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       fbc = 1'b0;
    logic       win = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock;
    logic [3:0] band;
    logic       sel14, div3, bypass34, ring_en, cp_en, vc_preset, int_hold, div_rst;

    logic       flags [0:MOST-1];
    int         cycles, code, lock_cfg, rate, file;
    int         edge_count = -1;
    int         settled = -1;
    int         dropped = -1;
    int         falls = 0;
    int         alone_settled = -1;
    logic       alone_tracking = 1'b0;
    logic       alone_lock, alone_loss;
    string      path;

    controller dut (.*);

    // The same detector kept tracking, so its lock edge shows past a dropped band
    lock_detect alone (
        .clk(ref_clk), .rst_n(rst_n), .tracking(alone_tracking), .win(win),
        .clean_cycles(4'(lock_cfg)), .lock(alone_lock), .loss(alone_loss)
    );

    always @(posedge ref_clk)
        if (dut.tracking)
            alone_tracking <= 1'b1;

    // REF at 100 MHz, and fbc at its target, a quarter period off REF
    always #5 ref_clk = ~ref_clk;
    initial begin
        #2.5;
        forever #10 fbc = ~fbc;
    end

    task automatic write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    // Count REF edges from the pump-on edge, and note lock, its falls and a dropped band
    always @(posedge ref_clk)
        if (edge_count >= 0)
            edge_count <= edge_count + 1;

    always @(posedge cp_en)
        if (edge_count < 0)
            edge_count = 0;

    always @(negedge ref_clk) begin
        if (edge_count >= 0) begin
            if (lock && settled < 0)
                settled = edge_count;
            if (!lock && settled >= 0) begin
                settled = -1;
                falls   = falls + 1;
            end
            if (alone_lock && alone_settled < 0)
                alone_settled = edge_count;
            if (!alone_lock)
                alone_settled = -1;
            if (dut.band_loss && dropped < 0)
                dropped = edge_count + 1;

            // Drive the flag that the detector held before the next compared edge
            if (edge_count < cycles)
                win = flags[edge_count];
        end
    end

    initial begin
        if (!$value$plusargs("flags=%s", path) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("code=%d", code) || !$value$plusargs("lock_cfg=%d", lock_cfg)
            || !$value$plusargs("rate=%d", rate)) begin
            $display("error: the replay needs +flags, +cycles, +code, +lock_cfg and +rate");
            $finish;
        end
        if (cycles < 1 || cycles > MOST) begin
            $display("error: %0d cycles, not 1 to %0d", cycles, MOST);
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: %s cannot be read", path);
            $finish;
        end
        $fclose(file);
        $readmemb(path, flags, 0, cycles - 1);
        for (int index = 0; index < cycles; index++)
            if (flags[index] !== 1'b0 && flags[index] !== 1'b1) begin
                $display("error: flag %0d of %s is not 0 or 1", index, path);
                $finish;
            end

        // Reset, then a stored band and the rate, as on a rate change
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        write(3'd2 + 3'(rate), 8'h80 | 8'(code));
        write(3'd5, 8'(lock_cfg));
        write(3'd0, 8'h01 | 8'(rate << 1));

        wait (edge_count >= 0);
        wait (edge_count == cycles);
        @(negedge ref_clk);
        $display("pump_on_edges = %0d", cycles);
        $display("lock_edge = %0d", settled);
        $display("lock_falls = %0d", falls);
        $display("detector_lock_edge = %0d", alone_settled);
        $display("band_dropped_edge = %0d", dropped);
        $display("final_lock = %0d", lock);
        $finish;
    end

endmodule
