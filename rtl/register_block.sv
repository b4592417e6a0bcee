// Register block

module register_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    // Fields
    output logic        enable,
    output logic [1:0]  rate,
    output logic        self_refresh,
    output logic        recalibrate,
    output logic        band_override,
    output logic [3:0]  clean_cycles,
    output logic [3:0]  hold_cycles,
    output logic [11:0] band_codes,
    output logic [2:0]  band_valid,

    // Status
    input  logic        lock,
    input  logic        loss,
    input  logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  band,
    input  logic        count_done,
    input  logic [7:0]  count,

    // Band updates from the sequencer
    input  logic        band_write,
    input  logic [1:0]  band_write_rate,
    input  logic [3:0]  band_write_code,
    input  logic        band_write_valid
);

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] STATUS   = 3'd1;
    localparam logic [2:0] BAND_800 = 3'd2;
    localparam logic [2:0] BAND_600 = 3'd3;
    localparam logic [2:0] BAND_200 = 3'd4;
    localparam logic [2:0] LOCK_CFG = 3'd5;
    localparam logic [2:0] COUNT    = 3'd6;

    logic       loss_of_lock;
    logic       cal_done;
    logic       cal_fail;
    logic [7:0] last_count;

    // Writes and hardware updates
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            rate          <= 2'd0;
            self_refresh  <= 1'b0;
            recalibrate   <= 1'b0;
            band_override <= 1'b0;
            clean_cycles  <= 4'd8;
            hold_cycles   <= 4'd6;
            band_codes    <= 12'd0;
            band_valid    <= 3'b000;
            loss_of_lock  <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            last_count    <= 8'd0;
        end else begin
            recalibrate <= 1'b0;

            // Search results, then a clear of every band on recalibrate
            if (band_write) begin
                band_codes[band_write_rate * 4 +: 4] <= band_write_code;
                band_valid[band_write_rate]          <= band_write_valid;
            end
            if (recalibrate)
                band_valid <= 3'b000;

            if (search_start) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else if (search_done) begin
                cal_done <= 1'b1;
                cal_fail <= search_fail;
            end
            if (count_done)
                last_count <= count;

            // Register writes
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable        <= reg_wdata[0];
                        self_refresh  <= reg_wdata[3];
                        recalibrate   <= reg_wdata[4];
                        band_override <= reg_wdata[5];
                        if (reg_wdata[2:1] != 2'd3)
                            rate <= reg_wdata[2:1];
                    end
                    BAND_800: begin
                        band_codes[3:0] <= reg_wdata[3:0];
                        band_valid[0]   <= reg_wdata[7];
                    end
                    BAND_600: begin
                        band_codes[7:4] <= reg_wdata[3:0];
                        band_valid[1]   <= reg_wdata[7];
                    end
                    BAND_200: begin
                        band_codes[11:8] <= reg_wdata[3:0];
                        band_valid[2]    <= reg_wdata[7];
                    end
                    LOCK_CFG: begin
                        clean_cycles <= reg_wdata[3:0];
                        hold_cycles  <= reg_wdata[7:4];
                    end
                    default: ;
                endcase
            end

            // Sticky loss of lock, write 1 to clear
            if (loss)
                loss_of_lock <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[1])
                loss_of_lock <= 1'b0;
        end
    end

    // Registered read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'd0;
        end else begin
            case (reg_addr)
                CTRL:     reg_rdata <= {2'b00, band_override, 1'b0, self_refresh, rate, enable};
                STATUS:   reg_rdata <= {band, cal_fail, cal_done, loss_of_lock, lock};
                BAND_800: reg_rdata <= {band_valid[0], 3'b000, band_codes[3:0]};
                BAND_600: reg_rdata <= {band_valid[1], 3'b000, band_codes[7:4]};
                BAND_200: reg_rdata <= {band_valid[2], 3'b000, band_codes[11:8]};
                LOCK_CFG: reg_rdata <= {hold_cycles, clean_cycles};
                COUNT:    reg_rdata <= last_count;
                default:  reg_rdata <= 8'd0;
            endcase
        end
    end

endmodule
