// PIGRAM controller

module controller (
    input  logic       ref_clk,
    input  logic       rst_n,

    // Register port
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,

    // Analog core
    input  logic       fbc,
    input  logic       win,
    output logic [3:0] band,
    output logic       sel14,
    output logic       div3,
    output logic       bypass34,
    output logic       ring_en,
    output logic       cp_en,
    output logic       vc_preset,
    output logic       int_hold,
    output logic       div_rst
);

    logic        rst_sync_n;
    logic        enable, self_refresh, recalibrate, band_override;
    logic [1:0]  rate;
    logic [3:0]  clean_cycles, hold_cycles;
    logic [11:0] band_codes;
    logic [2:0]  band_valid;
    logic        search_start, searching, search_done, search_fail, search_count_start;
    logic [3:0]  search_band;
    logic        check_start, count_busy, count_done, window;
    logic [7:0]  count;
    logic        open_rise, open_fall;
    logic [6:0]  count_rise, count_fall;
    logic        tracking, win_loss, band_loss;
    logic        band_write, band_write_valid;
    logic [1:0]  band_write_rate;
    logic [3:0]  band_write_code;

    reset_sync reset_release (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

    register_block registers (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .enable(enable), .rate(rate), .self_refresh(self_refresh), .recalibrate(recalibrate),
        .band_override(band_override), .clean_cycles(clean_cycles), .hold_cycles(hold_cycles),
        .band_codes(band_codes), .band_valid(band_valid),
        .lock(lock), .loss(win_loss || band_loss),
        .search_start(search_start), .search_done(search_done), .search_fail(search_fail),
        .band(band), .count_done(count_done), .count(count),
        .band_write(band_write), .band_write_rate(band_write_rate),
        .band_write_code(band_write_code), .band_write_valid(band_write_valid)
    );

    sequencer modes (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .enable(enable), .rate(rate), .self_refresh(self_refresh), .recalibrate(recalibrate),
        .band_override(band_override), .hold_cycles(hold_cycles),
        .band_codes(band_codes), .band_valid(band_valid),
        .search_start(search_start), .searching(searching), .search_done(search_done),
        .search_fail(search_fail), .search_band(search_band),
        .check_start(check_start), .count_busy(count_busy), .count_done(count_done), .count(count),
        .locked(lock), .tracking(tracking), .band_loss(band_loss),
        .band_write(band_write), .band_write_rate(band_write_rate),
        .band_write_code(band_write_code), .band_write_valid(band_write_valid),
        .band(band), .sel14(sel14), .div3(div3), .bypass34(bypass34), .ring_en(ring_en),
        .cp_en(cp_en), .vc_preset(vc_preset), .int_hold(int_hold), .div_rst(div_rst)
    );

    band_search search (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .start(search_start), .active(searching),
        .count_busy(count_busy), .count_done(count_done), .count(count),
        .count_start(search_count_start), .band(search_band),
        .done(search_done), .fail(search_fail)
    );

    lock_detect lock_flag (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .tracking(tracking), .win(win), .clean_cycles(clean_cycles),
        .lock(lock), .loss(win_loss)
    );

    count_window counter_control (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .start(search_count_start || check_start),
        .open_rise(open_rise), .open_fall(open_fall),
        .count_rise(count_rise), .count_fall(count_fall),
        .window(window), .busy(count_busy), .done(count_done), .count(count)
    );

    fbc_counter counter (
        .fbc(fbc), .rst_n(rst_sync_n), .window(window),
        .open_rise(open_rise), .open_fall(open_fall),
        .count_rise(count_rise), .count_fall(count_fall)
    );

endmodule
