// Controller of the adaptive-clock digital LDO.
// The comparator decides at the rising edge of clk, and a single flip-flop
// captures its decision UP at the falling edge. The array code is a latch that
// is open while clk is low and shows the stored code stepped by one towards
// that decision, saturating at 0 and 255, so the step lands half a period after
// its decision; the stored code takes the latch's value at the rising edge. AZ
// moves at the rising edge: it rises for one clock after reset release, after
// five successive inversions of UP and once 127 clocks have passed since the
// last auto-zero; except where UP has not inverted since then, AZ waits for a
// decision of VREG above VREF.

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

    // Only this flip-flop samples the comparator, half a period after its
    // decision, so a late decision cannot split the code bits between
    // code + 1 and code - 1.
    logic up_q;
    logic decided;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_q    <= 1'b0;
            decided <= 1'b0;
        end else begin
            up_q    <= up;
            decided <= 1'b1;
        end
    end

    // Code step
    logic [7:0] stored;
    logic [7:0] next;

    always_comb begin
        if (up_q && stored != 8'hff)       next = stored + 8'd1;
        else if (!up_q && stored != 8'h00) next = stored - 8'd1;
        else                               next = stored;
    end

    // The latch is intended: its input depends only on stored and up_q,
    // which are both steady while it is open. Verilator does not see a latch
    // behind the asynchronous reset and warns NOLATCH.
    /* verilator lint_off NOLATCH */
    always_latch begin
        if (!rst_n)   code = 8'd0;
        else if (!clk) code = next;
    end
    /* verilator lint_on NOLATCH */

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stored <= 8'd0;
        else        stored <= code;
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_last  <= 1'b0;
            started  <= 1'b0;
            inverted <= 1'b0;
            armed    <= 1'b0;
            run      <= '0;
            since    <= '0;
            az       <= 1'b0;
        end else if (decided) begin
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
