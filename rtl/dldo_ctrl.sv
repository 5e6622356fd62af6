// Controller of the adaptive-clock digital LDO.
// The comparator's decision UP is captured at the rising edge of clk in a single
// flip-flop, and every other register moves at the falling edge: the array code
// steps by one from that captured decision, saturating at 0 and 255. AZ rises for
// one clock at reset release, after five successive inversions of UP, and once
// 127 clocks have passed since the last auto-zero; except where UP has not
// inverted since then, AZ waits for a decision of VREG above VREF.

module dldo_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       up,
    output logic [7:0] code,
    output logic       az,
    output logic       park_p,
    output logic       park_n
);

    localparam int unsigned INVERSIONS = 5;
    localparam int unsigned AZ_PERIOD  = 127;

    // Only this flip-flop samples the comparator, so a late decision cannot
    // split the code bits between code + 1 and code - 1.
    logic up_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) up_q <= 1'b0;
        else        up_q <= up;
    end

    // Code step
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)                     code <= 8'd0;
        else if (up_q && code != 8'hff) code <= code + 8'd1;
        else if (!up_q && code != 8'h00) code <= code - 8'd1;
    end

    assign park_p = (code == 8'h00);
    assign park_n = (code == 8'hff);

    // Auto-zero schedule
    logic       up_last;
    logic       started;
    logic       inverted;
    logic       armed;
    logic [2:0] run;
    logic [6:0] since;

    wire inversion = started && (up_q != up_last);
    wire run_done  = inversion && (run == 3'(INVERSIONS - 1));
    wire period_up = (since == 7'(AZ_PERIOD - 1));
    wire fire_now  = !started || (period_up && !inverted && !inversion);
    wire wanted    = armed || run_done || period_up;
    wire fire      = fire_now || (wanted && !up_q);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_last  <= 1'b0;
            started  <= 1'b0;
            inverted <= 1'b0;
            armed    <= 1'b0;
            run      <= '0;
            since    <= '0;
            az       <= 1'b0;
        end else begin
            up_last <= up_q;
            started <= 1'b1;
            az      <= fire;

            if (!inversion)    run <= '0;
            else if (run_done) run <= '0;
            else               run <= run + 3'd1;

            if (fire) begin
                armed    <= 1'b0;
                inverted <= 1'b0;
                since    <= '0;
            end else begin
                armed    <= wanted;
                inverted <= inverted || inversion;
                if (!period_up) since <= since + 7'd1;
            end
        end
    end

endmodule
