// Self-checking bench of dldo_ctrl against a cycle model kept as decision history.
`timescale 1ns / 1ps

module dldo_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       up = 1'b0;
    logic [7:0] code;
    logic       az, park_p, park_n;

    dldo_ctrl dut (.*);

    // Reference state
    int  model_code;
    bit  model_az;
    int  decisions[$];          // every captured decision since reset, newest last
    int  az_at[$];              // indices of decisions at which AZ was raised
    int  checks = 0;
    int  failures = 0;
    bit  captured;

    function automatic int streak();
        int count = 0;
        for (int i = decisions.size() - 1; i > 0 && decisions[i] != decisions[i - 1]; i--) count++;
        return count;
    endfunction

    function automatic bit inverted_since(int index);
        for (int i = index + 1; i < decisions.size(); i++)
            if (decisions[i] != decisions[i - 1]) return 1'b1;
        return 1'b0;
    endfunction

    // AZ rule: at reset release; after five successive inversions or 127 clocks
    // since the last AZ, at a decision of VREG above VREF; at once after 127
    // clocks with no inversion at all.
    function automatic bit model_fire();
        int now = decisions.size() - 1;
        int last;
        bit want = 1'b0;
        if (az_at.size() == 0) return 1'b1;
        last = az_at[az_at.size() - 1];
        if (now - last >= 127 && !inverted_since(last)) return 1'b1;
        if (now - last >= 127) want = 1'b1;
        for (int i = last + 1; i <= now; i++) begin
            int run = 0;
            for (int j = i; j > 0 && decisions[j] != decisions[j - 1]; j--) run++;
            if (run > 0 && run % 5 == 0) want = 1'b1;
        end
        return want && decisions[now] == 0;
    endfunction

    task automatic check(string what, int got, int expected);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= 10) $display("mismatch at %0t: %s = %0d, expected %0d", $time, what, got, expected);
        end
    endtask

    // The decision is captured at the falling edge, and the code steps then
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) captured <= 1'b0;
        else begin
            decisions.push_back(up);
            captured <= 1'b1;
            if (up == 1 && model_code < 255) model_code++;
            else if (up == 0 && model_code > 0) model_code--;
        end
    end

    always @(negedge clk) begin
        #0.5;
        check("code after the falling edge", code, model_code);
        check("park_p", park_p, model_code == 0);
        check("park_n", park_n, model_code == 255);
    end

    // AZ moves at the rising edge, once a decision has been captured
    always @(posedge clk) begin
        if (rst_n && decisions.size() > 0) begin
            model_az = model_fire();
            if (model_az) az_at.push_back(decisions.size() - 1);
        end
        #0.5;
        check("az", az, model_az);
        check("code held after the rising edge", code, model_code);
        #1.4;
        check("code held through the high phase", code, model_code);
    end

    always #2 clk = ~clk;

    // Stimulus: UP settles shortly after the rising edge, as the comparator decides
    task automatic hold(int value, int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #0.6 up <= value[0];
        end
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        #1 rst_n <= 1'b0;
        model_code = 0;
        model_az = 0;
        decisions.delete();
        az_at.delete();
        #1 check("code in reset", code, 0);
        check("az in reset", az, 0);
        @(posedge clk);
        #1 rst_n <= 1'b1;
    endtask

    int seed = 7;

    initial begin
        model_code = 0;
        model_az = 0;
        #5 rst_n = 1'b1;

        // Climb to full scale and hold there, then fall to zero
        hold(1, 300);
        hold(0, 300);

        // Limit cycles of period two, four and six
        repeat (40) begin hold(1, 1); hold(0, 1); end
        repeat (60) begin hold(1, 2); hold(0, 2); end
        repeat (40) begin hold(1, 3); hold(0, 3); end

        // Long runs with no inversion, both ways
        hold(1, 140);
        hold(0, 200);

        // Random decisions, with a reset in the middle
        repeat (3000) hold($urandom(seed) % 2, 1);
        reset_pulse();
        repeat (3000) hold(($urandom() % 8) < 5, 1);

        @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
