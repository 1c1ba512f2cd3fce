// Real-number model of the residue time amplifier, with times in ps.
`timescale 1ps/1fs

// Every parameter is a real in ps, set by overriding it at instantiation (or with iverilog -P
// on a top level that passes it down).
module time_amplifier #(
    parameter real STEP_RANGE0 = 3.75,     // unit-load step, start line against stop line
    parameter real STEP_RANGE1 = 7.5,
    parameter real SKEW_RANGE0 = 0.0,      // input at which both edges leave the input buffers together
    parameter real SKEW_RANGE1 = 0.0,
    parameter real OFFSET_RANGE0 = 0.0,    // arrival difference at which mutex 1 flips
    parameter real OFFSET_RANGE1 = 0.0,
    parameter real STOP_STAGE = 50.0,      // stop-line stage delay
    parameter real GAIN_STAGE = 30.0,      // gain-line stage delay
    parameter real BRANCH_DELAY = 0.0,     // select branch and OR path against the OUT_START copy
    parameter real LATENCY = 2000.0        // START to OUT_START
) (
    input  wire START,
    input  wire STOP,
    input  wire RANGE,
    output reg  OUT_START,
    output reg  OUT_STOP
);

    localparam integer STAGES = 16;

    real    start_at;
    real    stop_at;
    real    interval;                      // STOP rise minus START rise
    real    decide_after;
    real    level;
    integer code;
    reg     stop_seen;
    reg     range_now;

    initial begin
        OUT_START = 1'b0;
        OUT_STOP = 1'b0;
        stop_seen = 1'b0;
        code = 0;
    end

    // LINES AND MUTEXES
    // Transition k: the input at which the start edge leads the stop edge at mutex k by exactly
    // the decision offset.
    function real transition(input integer k, input reg range_bit);
        if (range_bit)
            transition = SKEW_RANGE1 + k * STEP_RANGE1 + OFFSET_RANGE1;
        else
            transition = SKEW_RANGE0 + k * STEP_RANGE0 + OFFSET_RANGE0;
    endfunction

    function integer code_of(input real input_interval, input reg present, input reg range_bit);
        integer k;
        begin
            code_of = 0;
            for (k = 1; k <= STAGES; k = k + 1)
                if (!present || input_interval > transition(k, range_bit))
                    code_of = code_of + 1;
        end
    endfunction

    // GAIN LINE AND SELECTOR
    function real level_of(input integer selected);
        level_of = selected * GAIN_STAGE + BRANCH_DELAY;
    endfunction

    // EVENT
    always @(posedge STOP) begin
        stop_at = $realtime;
        if (START)
            stop_seen = 1'b1;
    end

    // The code is taken when the start edge leaves the last stage, where the last mutex has
    // both requests at every input inside the range.
    always @(posedge START) begin : event_block
        start_at = $realtime;
        range_now = RANGE;
        stop_seen = STOP;
        decide_after = STAGES * (STOP_STAGE + (range_now ? STEP_RANGE1 : STEP_RANGE0));
        #(decide_after);
        interval = stop_at - start_at;
        code = code_of(interval, stop_seen, range_now);
        level = level_of(code);
        if (LATENCY + (level < 0.0 ? level : 0.0) < decide_after)
            $display("time_amplifier: latency %.3f ps is shorter than the decision at %.3f ps",
                     LATENCY, decide_after);
        if (level < 0.0) begin
            #(LATENCY + level - decide_after) OUT_STOP = 1'b1;
            #(-level) OUT_START = 1'b1;
        end else begin
            #(LATENCY - decide_after) OUT_START = 1'b1;
            #(level) OUT_STOP = 1'b1;
        end
    end

    // RESET
    always @(negedge START) begin
        disable event_block;
        OUT_START = 1'b0;
        OUT_STOP = 1'b0;
        stop_seen = 1'b0;
    end

endmodule
