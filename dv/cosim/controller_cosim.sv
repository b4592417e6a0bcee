// Controller for the ngspice d_cosim

// Pack the ports into one input and one output vector, listed most significant bit first in the deck
module controller_cosim (
    input  logic [15:0] drive,
    output logic [12:0] sense
);

    logic [7:0] unused_rdata;

    controller core (
        .ref_clk   (drive[15]),
        .rst_n     (drive[14]),
        .fbc       (drive[13]),
        .win       (drive[12]),
        .reg_we    (drive[11]),
        .reg_addr  (drive[10:8]),
        .reg_wdata (drive[7:0]),
        .reg_rdata (unused_rdata),
        .lock      (sense[12]),
        .div_rst   (sense[11]),
        .cp_en     (sense[10]),
        .int_hold  (sense[9]),
        .vc_preset (sense[8]),
        .ring_en   (sense[7]),
        .sel14     (sense[6]),
        .div3      (sense[5]),
        .bypass34  (sense[4]),
        .band      (sense[3:0])
    );

endmodule
