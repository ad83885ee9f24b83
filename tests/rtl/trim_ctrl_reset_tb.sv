`timescale 1ns/1ps

module trim_ctrl_reset_tb;
    parameter int W = 5;
    parameter int RESET_CODE = 16;
    parameter int SETTLE = 2000;

    localparam int TAPS = 2 ** W;
    localparam logic [TAPS-1:0] TAP_ONE = TAPS'(1);

    logic clk = 1'b0;
    logic rst_n;
    logic load, start, above;
    logic [W-1:0] code_in;
    logic busy, done;
    logic [W-1:0] code;
    logic [TAPS-1:0] tap;
    logic clock_on = 1'b0;
    string inputs;

    trim_ctrl #(.W(W), .RESET_CODE(RESET_CODE), .SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in), .start(start),
        .above(above), .busy(busy), .done(done), .code(code), .tap(tap)
    );

    always #10 if (clock_on) clk = ~clk;

    int failures = 0;
    int checks = 0;

    // every output known, and at its reset value
    task automatic check(input string what);
        string problem;
        problem = "";
        checks++;
        if ((^{busy, done, code, tap}) === 1'bx)
            problem = $sformatf("unknown or floating output: busy %b done %b code %b tap %b",
                                busy, done, code, tap);
        else if (busy !== 1'b0 || done !== 1'b0 || code !== W'(RESET_CODE)
                 || tap !== TAP_ONE << RESET_CODE)
            problem = $sformatf("busy %b done %b code %0d tap %h, not the reset state",
                                busy, done, code, tap);
        if (problem != "") begin
            failures++;
            $display("inputs %s, W %0d: %s at %0t: %s", inputs, W, what, $time, problem);
        end
    endtask

    task automatic set_inputs(input logic level);
        load = level;
        start = level;
        above = level;
        code_in = {W{level}};
    endtask

    initial begin
        if (!$value$plusargs("inputs=%s", inputs)) begin
            $display("no +inputs=driven|unknown|floating given");
            $fatal(1);
        end

        // power-up: reset and the other inputs unknown, no clock yet
        rst_n = 1'bx;
        case (inputs)
            "driven":   set_inputs(1'b0);
            "unknown":  set_inputs(1'bx);
            "floating": set_inputs(1'bz);
            default: begin
                $display("unknown input mode %s", inputs);
                $fatal(1);
            end
        endcase

        #1 rst_n = 1'b0;
        #1 check("reset low, before any clock edge");

        // clock running in reset
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check("reset low, clock running");
        end

        // release between edges, then idle
        #3 rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            check("after release");
        end

        // reset asserted during a search, away from any edge
        if (inputs == "driven") begin
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            repeat (3) @(negedge clk);
            if (busy !== 1'b1) begin
                failures++;
                $display("inputs %s, W %0d: no search to interrupt", inputs, W);
            end
            #2 rst_n = 1'b0;
            #1 check("reset asserted during a search, before the next edge");
            repeat (3) begin
                @(negedge clk);
                check("reset low after a search");
            end
            #3 rst_n = 1'b1;
            repeat (5) begin
                @(negedge clk);
                check("after the second release");
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of reset test");
        $finish;
    end

endmodule
