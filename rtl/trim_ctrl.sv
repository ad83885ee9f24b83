`timescale 1ns/1ps

module trim_ctrl #(
    parameter int W = 5,
    parameter int RESET_CODE = 16,
    parameter int SETTLE = 2000
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic [W-1:0]      code_in,
    input  logic              start,
    input  logic              above,
    output logic              busy,
    output logic              done,
    output logic [W-1:0]      code,
    output logic [2**W-1:0]   tap
);

    localparam int TAPS = 2 ** W;
    // the comparison is sampled SETTLE cycles after the tap moves, and reaches the search
    // logic through two synchroniser stages
    localparam int STEP = SETTLE + 2;
    localparam int COUNT_W = $clog2(STEP);
    localparam logic [COUNT_W-1:0] COUNT_LAST = COUNT_W'(STEP - 1);
    // first trial: MSB set, lower bits clear
    localparam logic [W-1:0] FIRST = W'(1) << (W - 1);
    localparam logic [TAPS-1:0] TAP_ONE = TAPS'(1);
    localparam logic [W-1:0] RESET_VALUE = W'(RESET_CODE);

    // parameter checks
    if (W < 1) begin : bad_width
        $error("trim_ctrl: W must be at least 1");
    end
    if (RESET_CODE < 0 || RESET_CODE >= TAPS) begin : bad_reset_code
        $error("trim_ctrl: RESET_CODE must lie in 0 .. 2**W - 1");
    end
    if (SETTLE < 1) begin : bad_settle
        $error("trim_ctrl: SETTLE must be at least 1");
    end

    // reset, released on a clock edge
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // comparison synchroniser
    logic above_meta, above_synced;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            above_meta <= 1'b0;
            above_synced <= 1'b0;
        end else begin
            above_meta <= above;
            above_synced <= above_meta;
        end
    end

    // search state
    logic [W-1:0] code_q, code_d;
    logic [W-1:0] trial_q, trial_d;
    logic [COUNT_W-1:0] count_q, count_d;
    logic busy_q, busy_d;
    logic done_q, done_d;
    logic [TAPS-1:0] tap_q;
    logic last_trial;

    assign last_trial = trial_q[0];

    // next state
    always_comb begin
        code_d = code_q;
        trial_d = trial_q;
        count_d = count_q;
        busy_d = busy_q;
        done_d = done_q;

        if (load) begin
            code_d = code_in;
            busy_d = 1'b0;
            done_d = 1'b0;
        end else if (start) begin
            code_d = FIRST;
            trial_d = FIRST;
            count_d = COUNT_LAST;
            busy_d = 1'b1;
            done_d = 1'b0;
        end else if (busy_q) begin
            if (count_q != '0) begin
                count_d = count_q - 1'b1;
            end else begin
                // if-else rather than a select, so that an unknown comparison never
                // reaches the code in simulation
                if (above_synced) code_d = code_q & ~trial_q;
                else               code_d = code_q;
                code_d = code_d | (trial_q >> 1);
                trial_d = trial_q >> 1;
                count_d = COUNT_LAST;
                if (last_trial) begin
                    busy_d = 1'b0;
                    done_d = 1'b1;
                end
            end
        end
    end

    // registers, the tap decoded ahead of its flops
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code_q <= RESET_VALUE;
            tap_q <= TAP_ONE << RESET_VALUE;
            trial_q <= '0;
            count_q <= '0;
            busy_q <= 1'b0;
            done_q <= 1'b0;
        end else begin
            code_q <= code_d;
            tap_q <= TAP_ONE << code_d;
            trial_q <= trial_d;
            count_q <= count_d;
            busy_q <= busy_d;
            done_q <= done_d;
        end
    end

    assign code = code_q;
    assign tap = tap_q;
    assign busy = busy_q;
    assign done = done_q;

endmodule
