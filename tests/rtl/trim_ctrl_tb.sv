`timescale 1ns/1ps

module trim_ctrl_tb;
    parameter int W = 5;
    parameter int RESET_CODE = 16;
    parameter int SETTLE = 2000;

    localparam int TAPS = 2 ** W;
    localparam int STEP = SETTLE + 2;
    localparam logic [TAPS-1:0] TAP_ONE = TAPS'(1);
    localparam logic [63:0] SENTINEL = 64'h0000_0000_5e4d_0e4d;
    localparam int SHOWN = 20;

    // searches of a case, in the order of the case file
    localparam int FROM_RESET = 0;
    localparam int AFTER_LOAD = 1;
    localparam int BEFORE_RESTART = 2;
    localparam int RESTARTED = 3;
    localparam int BEFORE_LOAD = 4;
    localparam int SEARCHES = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic load = 1'b0;
    logic [W-1:0] code_in = '0;
    logic start = 1'b0;
    logic above = 1'b0;
    logic busy, done;
    logic [W-1:0] code;
    logic [TAPS-1:0] tap;

    // a table at the design's own settings runs the logic at its defaults, so that a
    // changed default count is caught against the model
`ifdef LOGIC_DEFAULTS
    trim_ctrl dut (
`else
    trim_ctrl #(.W(W), .RESET_CODE(RESET_CODE), .SETTLE(SETTLE)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in), .start(start),
        .above(above), .busy(busy), .done(done), .code(code), .tap(tap)
    );

    always #10 clk = ~clk;

    // case file
    string case_file;
    real target, tau;
    real vref [TAPS];
    longint settle_wait, restart_cycles, load_cycles;
    logic [W-1:0] load_idle, load_busy, load_with_start;
    int trials [SEARCHES][W];
    int finals [SEARCHES];
    int errors = 0;

    function automatic logic [63:0] next_word(input int fd);
        logic [63:0] word;
        if ($fscanf(fd, "%h", word) != 1) begin
            errors++;
            word = '0;
        end
        return word;
    endfunction

    task automatic read_case;
        int fd;
        fd = $fopen(case_file, "r");
        if (fd == 0) begin
            $display("cannot open %s", case_file);
            $fatal(1);
        end
        target = $bitstoreal(next_word(fd));
        tau = $bitstoreal(next_word(fd));
        for (int index = 0; index < TAPS; index++) vref[index] = $bitstoreal(next_word(fd));
        settle_wait = next_word(fd);
        restart_cycles = next_word(fd);
        load_cycles = next_word(fd);
        load_idle = next_word(fd);
        load_busy = next_word(fd);
        load_with_start = next_word(fd);
        for (int search = 0; search < SEARCHES; search++) begin
            for (int step = 0; step < W; step++) trials[search][step] = next_word(fd);
            finals[search] = next_word(fd);
        end
        if (next_word(fd) !== SENTINEL || errors != 0) begin
            $display("%s: garbled case file", case_file);
            $fatal(1);
        end
        $fclose(fd);
    endtask

    // the controller's comparison: VREF settles to the tap's table value with the time
    // constant tau (cycles), from the value it had when the code last changed
    longint cycle = 0;
    longint changed_at = 0;
    logic [W-1:0] segment_code = W'(RESET_CODE);
    real segment_start;

    function automatic real approach(input real from, input real to, input longint cycles);
        if (tau == 0.0) return to;
        return to + (from - to) * $exp(-cycles / tau);
    endfunction

    always @(posedge clk) cycle = cycle + 1;

    // set mid-cycle for the coming edge, so the synchroniser samples VREF exactly
    // cycle + 1 - changed_at cycles after the code moved
    always @(negedge clk) begin
        if (code !== segment_code) begin
            segment_start = approach(segment_start, vref[segment_code], cycle - changed_at);
            segment_code = code;
            changed_at = cycle;
        end
        above = approach(segment_start, vref[segment_code], cycle + 1 - changed_at) > target;
    end

    // checks
    int failures = 0;
    int checks = 0;

    task automatic check(input logic exp_busy, input logic exp_done,
                         input logic [W-1:0] exp_code, input string what);
        string problem;
        problem = "";
        checks++;
        if ((^{busy, done, code, tap}) === 1'bx)
            problem = "unknown or floating output";
        else if (tap !== TAP_ONE << code)
            problem = $sformatf("tap %h is not the one-hot of code %0d", tap, code);
        else if (busy !== exp_busy || done !== exp_done || code !== exp_code)
            problem = $sformatf("busy %b done %b code %0d, expected %b %b %0d",
                                busy, done, code, exp_busy, exp_done, exp_code);
        if (problem != "") begin
            failures++;
            if (failures <= SHOWN) $display("%s: cycle %0d, %s: %s", case_file, cycle, what, problem);
        end
    endtask

    // inputs set before a tick are sampled at its rising edge and dropped after it
    task automatic tick(input logic exp_busy, input logic exp_done, input logic [W-1:0] exp_code,
                        input string what);
        @(negedge clk);
        start = 1'b0;
        load = 1'b0;
        check(exp_busy, exp_done, exp_code, what);
    endtask

    task automatic idle(input longint cycles, input logic exp_busy, input logic exp_done,
                        input logic [W-1:0] exp_code, input string what);
        for (longint count = 0; count < cycles; count++) tick(exp_busy, exp_done, exp_code, what);
    endtask

    // part of a search, from the edge that samples start
    task automatic trials_for(input int search, input longint cycles, input string what);
        for (longint count = 0; count < cycles; count++)
            tick(1'b1, 1'b0, W'(trials[search][count / STEP]), what);
    endtask

    task automatic whole_search(input int search, input string what);
        trials_for(search, W * STEP, what);
        tick(1'b0, 1'b1, W'(finals[search]), {what, ", end"});
    endtask

    // bound on the run, in cycles
    always @(posedge clk) begin
        if (cycle > 8 * (settle_wait + W * STEP) + 1000) begin
            $display("%s: run longer than its bound", case_file);
            $fatal(1);
        end
    end

    initial begin
        if (!$value$plusargs("case=%s", case_file)) begin
            $display("no +case=FILE given");
            $fatal(1);
        end
        read_case();
        segment_start = vref[RESET_CODE];

        // reset, asserted between edges and released after three
        #1 rst_n = 1'b0;
        #1 check(1'b0, 1'b0, W'(RESET_CODE), "reset before any edge");
        idle(3, 1'b0, 1'b0, W'(RESET_CODE), "reset");
        rst_n = 1'b1;
        idle(settle_wait, 1'b0, 1'b0, W'(RESET_CODE), "after reset");

        start = 1'b1;
        whole_search(FROM_RESET, "search from reset");
        idle(10, 1'b0, 1'b1, W'(finals[FROM_RESET]), "done held");

        // restore a stored code, then search from it
        load = 1'b1;
        code_in = load_idle;
        tick(1'b0, 1'b0, load_idle, "load while done");
        idle(settle_wait, 1'b0, 1'b0, load_idle, "after load");
        start = 1'b1;
        whole_search(AFTER_LOAD, "search after load");
        idle(settle_wait, 1'b0, 1'b1, W'(finals[AFTER_LOAD]), "done held");

        // start again during a search
        start = 1'b1;
        trials_for(BEFORE_RESTART, restart_cycles, "search before restart");
        start = 1'b1;
        whole_search(RESTARTED, "restarted search");
        idle(settle_wait, 1'b0, 1'b1, W'(finals[RESTARTED]), "done held");

        // load during a search
        start = 1'b1;
        trials_for(BEFORE_LOAD, load_cycles, "search before load");
        load = 1'b1;
        code_in = load_busy;
        tick(1'b0, 1'b0, load_busy, "load during search");
        idle(2 * STEP, 1'b0, 1'b0, load_busy, "after load during search");

        // load and start together: the load wins
        load = 1'b1;
        start = 1'b1;
        code_in = load_with_start;
        tick(1'b0, 1'b0, load_with_start, "load with start");
        idle(2 * STEP, 1'b0, 1'b0, load_with_start, "after load with start");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of case");
        $finish;
    end

endmodule
