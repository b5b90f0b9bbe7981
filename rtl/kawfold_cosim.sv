`timescale 1ps / 1ps

module kawfold_cosim (
    input  logic [22:0] in,
    output logic [31:0] out_low,
    output logic [31:0] out_middle,
    output logic [9:0]  out_high
);

    logic [73:0] out;

    // the icarus shim of d_cosim reads only the first 32 bits of a port and hangs on a wider one,
    // so the output vector leaves in three words
    assign {out_high, out_middle, out_low} = out;

    kawfold_logic logic_top (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .fine      (in[17:2]),
        .coarse    (in[20:18]),
        .under     (in[21]),
        .over      (in[22]),
        .code      (out[5:0]),
        .valid     (out[6]),
        .cal       (out[7]),
        .trim      (out[71:8]),
        .cal_done  (out[72]),
        .cal_fault (out[73])
    );

endmodule
