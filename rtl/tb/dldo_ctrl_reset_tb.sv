// Reset test: every output must be known in reset and after release, whatever UP does.
`timescale 1ns / 1ps

module dldo_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       up = 1'bx;
    logic [7:0] code;
    logic       az, park_p, park_n;
    int         unknown = 0;
    int         samples = 0;

    dldo_ctrl dut (.*);

    always #2 clk = ~clk;

    task automatic sample();
        samples++;
        unknown += $countbits({code, az, park_p, park_n}, 'x, 'z);
    endtask

    initial begin
        #3 rst_n = 1'b0;
        #1 sample();
        repeat (4) @(negedge clk) sample();
        #1 rst_n = 1'b1;
        up = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1 sample();
            @(negedge clk);
            #1 sample();
        end
        $display("reset_samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
