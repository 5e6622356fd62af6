// d_cosim view of dldo_ctrl: one input vector and one output vector, because
// vlnggen reorders separate ports.
module dldo_ctrl_cosim (
    input  wire [2:0]  in,   // {up, rst_n, clk}
    output wire [10:0] out   // {park_n, park_p, az, code[7:0]}
);
    dldo_ctrl ctrl (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .up     (in[2]),
        .code   (out[7:0]),
        .az     (out[8]),
        .park_p (out[9]),
        .park_n (out[10])
    );
endmodule
