// Reset test of the mode controller, starting from unknown registers.
`timescale 1ns / 1ps
module mode_ctrl_reset_tb;

    localparam real PERIOD = 20.0;         // 50 MHz
    localparam int SETTLE = 64;
    localparam int ATTACH = 16;
    localparam int RANDOM_CYCLES = 400;
    localparam int STDERR = 32'h8000_0002;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic lna_en;                          // undriven until reset
    logic test_req;
    logic duty_req;
    logic core_en;
    logic det_en;
    logic att_en;
    logic test_ready;
    logic duty;

    mode_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int seed = 7;

    task automatic check(string where);
        logic [4:0] actual = {core_en, det_en, att_en, test_ready, duty};
        for (int i = 0; i < 5; i++) begin
            if (actual[i] !== 1'b0 && actual[i] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 10)
                    $fdisplay(STDERR, "%0t (%s): core_en det_en att_en test_ready duty are %b", $time, where, actual);
            end
        end
    endtask

    task automatic cycles(int count, string where);
        repeat (count) begin
            @(negedge clk);
            check(where);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // UNKNOWN START
        // Every register and every request stay unknown for three clock
        // cycles before reset is asserted.
        repeat (3) @(negedge clk);
        if (!$isunknown({core_en, det_en, att_en, test_ready, duty}))
            $fdisplay(STDERR, "outputs known before reset: %b", {core_en, det_en, att_en, test_ready, duty});

        // RESET
        #3 rst_n = 1'b0;
        #1 check("reset asserted");
        lna_en = 1'b0;
        test_req = 1'b0;
        duty_req = 1'b0;
        cycles(3, "in reset");
        rst_n = 1'b1;
        cycles(4, "after reset");

        // FULL SEQUENCE
        test_req = 1'b1;
        cycles(SETTLE + ATTACH + 10, "request");
        lna_en = 1'b1;
        test_req = 1'b0;
        cycles(10, "release");

        // DUTY-CYCLED MODE
        duty_req = 1'b1;
        cycles(10, "duty");
        test_req = 1'b1;
        cycles(10, "duty to test");
        test_req = 1'b0;
        cycles(10, "test to duty");

        // SEEDED RANDOM REQUESTS
        repeat (RANDOM_CYCLES) begin
            if ($dist_uniform(seed, 0, 9) == 0) lna_en = ~lna_en;
            if ($dist_uniform(seed, 0, 19) == 0) test_req = ~test_req;
            if ($dist_uniform(seed, 0, 9) == 0) duty_req = ~duty_req;
            cycles(1, "random");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
