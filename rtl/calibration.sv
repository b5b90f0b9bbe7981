module calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    output logic        cal,
    output logic [63:0] trim,
    output logic        cal_done,
    output logic        cal_fault
);

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;

    state_t      state;
    logic [2:0]  settle_count;
    logic        second_edge;
    logic [3:0]  step;
    logic [15:0] frozen;
    logic [15:0] beyond;

    logic [15:0] frozen_next;
    logic        last_step;

    assign frozen_next = frozen | fine;
    assign last_step   = &frozen_next || step == 4'd15;

    // every register here is clocked on the falling edge, so trims move while the latches
    // are in reset and fine holds the decision of the rising edge just before
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= '0;
            second_edge  <= 1'b0;
            step         <= '0;
            frozen       <= '0;
            beyond       <= '0;
            cal          <= 1'b0;
            trim         <= {16{4'd8}};
            cal_done     <= 1'b0;
            cal_fault    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    cal   <= 1'b1;
                    trim  <= '0;
                end

                // polarity at code 0
                SETTLE: begin
                    settle_count <= settle_count + 3'd1;
                    if (settle_count == 3'd7) begin
                        state  <= SEARCH;
                        step   <= 4'd1;
                        frozen <= fine;
                        beyond <= fine;
                        for (int i = 0; i < 16; i++)
                            if (!fine[i])
                                trim[4*i +: 4] <= 4'd1;
                    end
                end

                // one code every two cycles, read on the second
                SEARCH: begin
                    second_edge <= ~second_edge;
                    if (second_edge) begin
                        frozen <= frozen_next;
                        if (last_step) begin
                            state     <= DONE;
                            cal       <= 1'b0;
                            cal_done  <= 1'b1;
                            cal_fault <= |beyond || !(&frozen_next);
                        end else begin
                            step <= step + 4'd1;
                        end

                        // the trim enables leave out the all-frozen term of last_step, which is too deep for
                        // half a cycle at the slow corner; an all-frozen bank moves no trim anyway
                        if (step != 4'd15)
                            for (int i = 0; i < 16; i++)
                                if (!frozen_next[i])
                                    trim[4*i +: 4] <= step + 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
