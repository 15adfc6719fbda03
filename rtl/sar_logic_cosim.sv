// vlnggen reorders named ports, so everything but the clock travels in one vector each way
module sar_logic_cosim (
    input  logic        clk,
    input  logic [5:0]  din,
    output logic [30:0] dout
);

    logic       track, done, comp_out;
    logic [8:0] dp, dn;
    logic [9:0] code;

    sar_logic logic_core (
        .clk       (clk),
        .rst_n     (din[5]),
        .start     (din[4]),
        .test_mode (din[3]),
        .code_sdi  (din[2]),
        .code_load (din[1]),
        .comp      (din[0]),
        .track     (track),
        .dp        (dp),
        .dn        (dn),
        .code      (code),
        .done      (done),
        .comp_out  (comp_out)
    );

    assign dout = {track, dp, dn, code, done, comp_out};

endmodule
