module kawfold_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    input  logic        under,
    input  logic        over,
    output logic [5:0]  code,
    output logic        valid,
    output logic        cal,
    output logic [63:0] trim,
    output logic        cal_done,
    output logic        cal_fault
);

    logic [1:0] reset_sync;
    logic       reset_n;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    calibration calibration (
        .clk       (clk),
        .rst_n     (reset_n),
        .fine      (fine),
        .cal       (cal),
        .trim      (trim),
        .cal_done  (cal_done),
        .cal_fault (cal_fault)
    );

    // a decision of rising edge n is sampled on the falling edge after it, and its code and valid
    // change on rising edge n + 3
    encoder encoder (
        .clk    (clk),
        .rst_n  (reset_n),
        .fine   (fine),
        .coarse (coarse),
        .under  (under),
        .over   (over),
        .enable (cal_done),
        .code   (code),
        .valid  (valid)
    );

endmodule
