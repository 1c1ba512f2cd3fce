// Real-number model of the residue time amplifier, with times in ps.
`timescale 1ps/1fs

// Every parameter is a real in ps, set by overriding it at instantiation (or with iverilog -P
// on a top level that passes it down).
module time_amplifier #(
    parameter real STEP_RANGE0 = 3.75,     // unit-load step, start line against stop line
    parameter real STEP_RANGE1 = 7.5,
    parameter real SKEW_RANGE0 = 0.0,      // both edges reach mutex 1 together at an input of SKEW + STEP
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

    // Per-stage steps, for runs over mismatch only: +stages=FILE holds the stage delay
    // differences of stages 1 to 16 at range 0, then at range 1, in ps
    reg     per_stage;
    real    stage_range0 [1:STAGES];
    real    stage_range1 [1:STAGES];
    reg [8*256-1:0] stage_file;
    integer channel;
    integer stage;
    integer found;
    real    value;

    initial begin
        OUT_START = 1'b0;
        OUT_STOP = 1'b0;
        stop_seen = 1'b0;
        code = 0;
        per_stage = 1'b0;
        if ($value$plusargs("stages=%s", stage_file)) begin
            channel = $fopen(stage_file, "r");
            if (channel == 0)
                $fatal(1, "time_amplifier: cannot read %0s", stage_file);
            for (stage = 1; stage <= STAGES; stage = stage + 1) begin
                found = $fscanf(channel, "%f", value);
                if (found != 1)
                    $fatal(1, "time_amplifier: %0s ends before stage %0d of range 0", stage_file, stage);
                stage_range0[stage] = value;
            end
            for (stage = 1; stage <= STAGES; stage = stage + 1) begin
                found = $fscanf(channel, "%f", value);
                if (found != 1)
                    $fatal(1, "time_amplifier: %0s ends before stage %0d of range 1", stage_file, stage);
                stage_range1[stage] = value;
            end
            $fclose(channel);
            per_stage = 1'b1;
        end
    end

    // LINES AND MUTEXES
    // Transition k: the input at which the start edge leads the stop edge at mutex k by exactly
    // the decision offset.
    function real transition(input integer k, input reg range_bit);
        integer j;
        if (!per_stage) begin
            if (range_bit)
                transition = SKEW_RANGE1 + k * STEP_RANGE1 + OFFSET_RANGE1;
            else
                transition = SKEW_RANGE0 + k * STEP_RANGE0 + OFFSET_RANGE0;
        end else begin
            transition = range_bit ? SKEW_RANGE1 + OFFSET_RANGE1 : SKEW_RANGE0 + OFFSET_RANGE0;
            for (j = 1; j <= k; j = j + 1)
                transition = transition + (range_bit ? stage_range1[j] : stage_range0[j]);
        end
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
