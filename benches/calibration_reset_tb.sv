// ============================================================================
// calibration_reset_tb.sv   unknown outputs of the calibration logic after reset
// ============================================================================
`timescale 1ns / 1ps

module calibration_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       osc = 1'bx;
    logic [4:0] code;
    logic       cal;
    logic       done;
    logic       error;

    calibration dut (.*);

    always #12.5 clk = ~clk;

    // bit i of outputs is flagged once it reads X or Z after reset
    logic [7:0] outputs;
    logic [7:0] unknown = '0;
    int         checks = 0;

    assign outputs = {code, cal, done, error};

    task automatic check();
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // The comparator's output is unknown at power-up and pd may be either
    // level, so reset is asserted between clock edges with osc unknown,
    // once with pd low and once with pd high.
    initial begin
        #3 rst_n = 1'b0;
        #1 check();
        repeat (3) @(negedge clk) check();
        rst_n = 1'b1;
        repeat (10) @(negedge clk) check();

        #5 rst_n = 1'b0;
        pd = 1'b1;
        #1 check();
        repeat (3) @(negedge clk) check();
        rst_n = 1'b1;
        repeat (4) @(negedge clk) check();
        pd = 1'b0;
        repeat (10) @(negedge clk) check();

        for (int i = 3; i < 8; i++)
            if (unknown[i]) $display("unknown output: code[%0d]", i - 3);
        if (unknown[2]) $display("unknown output: cal");
        if (unknown[1]) $display("unknown output: done");
        if (unknown[0]) $display("unknown output: error");
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
