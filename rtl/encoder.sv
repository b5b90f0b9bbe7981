module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    input  logic        under,
    input  logic        over,
    input  logic        enable,
    output logic [5:0]  code,
    output logic        valid
);

    logic [15:0]       fine_sample;
    logic [2:0]        coarse_sample;
    logic [1:0]        range_sample;
    logic              sample_valid;

    logic [4:0]        position;
    logic [1:0]        segment;
    logic [1:0]        position_range;
    logic              position_valid;

    logic signed [3:0] corrected;
    logic [3:0]        offset;
    logic [1:0]        corrected_range;
    logic              corrected_valid;

    logic [17:0]       ring;
    logic [15:0]       smooth;
    logic [15:0]       edges;
    logic [4:0]        johnson;
    logic signed [3:0] segment_wide;

    // sample on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_sample   <= '0;
            coarse_sample <= '0;
            range_sample  <= '0;
            sample_valid  <= 1'b0;
        end else begin
            fine_sample   <= fine;
            coarse_sample <= coarse;
            range_sample  <= {over, under};
            sample_valid  <= enable;
        end
    end

    // a three-bit majority around the johnson ring removes a single bubble before the edge
    // search, because a bubble next to the scan start would flip the polarity and move the code by 16
    assign ring = {~fine_sample[0], fine_sample, ~fine_sample[15]};

    always_comb
        for (int k = 0; k < 16; k++)
            smooth[k] = (ring[k] & ring[k+1]) | (ring[k] & ring[k+2]) | (ring[k+1] & ring[k+2]);

    // first edge from fine[0] up
    assign edges = smooth ^ {smooth[14:0], ~smooth[15]};

    always_comb begin
        johnson = '0;
        for (int k = 15; k >= 0; k--)
            if (edges[k])
                johnson = {smooth[k], 4'(k)};
    end

    // fine position, a whole cycle after the sample
    // the edge search is too deep for the half cycle to the rising edge at the slow corner, so the
    // position is taken on the falling edge and the shallow correction below has the half cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            position <= '0;
        else
            position <= johnson + 5'd1;
    end

    // coarse segment
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            segment        <= '0;
            position_range <= '0;
            position_valid <= 1'b0;
        end else begin
            segment        <= 2'(coarse_sample[0]) + 2'(coarse_sample[1]) + 2'(coarse_sample[2]);
            position_range <= range_sample;
            position_valid <= sample_valid;
        end
    end

    // coarse correction
    assign segment_wide = signed'({2'b00, segment});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            corrected       <= '0;
            offset          <= '0;
            corrected_range <= '0;
            corrected_valid <= 1'b0;
        end else begin
            if (position[4] == segment[0])
                corrected <= segment_wide;
            else if (position[3])
                corrected <= segment_wide - 4'sd1;
            else
                corrected <= segment_wide + 4'sd1;
            offset          <= position[3:0];
            corrected_range <= position_range;
            corrected_valid <= position_valid;
        end
    end

    // clamp below and above the range
    // the coarse correction reaches only half a fold beyond either end, so the over-range
    // comparators force the code whatever the fine bits say
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            if (corrected_range[0] || corrected < 0)
                code <= 6'd0;
            else if (corrected_range[1] || corrected > 3)
                code <= 6'd63;
            else
                code <= {corrected[1:0], offset};
            valid <= corrected_valid;
        end
    end

endmodule
