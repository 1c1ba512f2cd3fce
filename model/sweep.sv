// Transfer of the time amplifier model over both ranges in 0.05 ps steps of input.
`timescale 1ps/1fs

module sweep;
    parameter real STEP_RANGE0 = 3.75;
    parameter real STEP_RANGE1 = 7.5;
    parameter real SKEW_RANGE0 = 0.0;
    parameter real SKEW_RANGE1 = 0.0;
    parameter real OFFSET_RANGE0 = 0.0;
    parameter real OFFSET_RANGE1 = 0.0;
    parameter real STOP_STAGE = 50.0;
    parameter real GAIN_STAGE = 30.0;
    parameter real BRANCH_DELAY = 0.0;
    parameter real LATENCY = 2000.0;

    localparam real INPUT_STEP = 0.05;
    localparam integer FIRST = -40;        // -2 ps
    localparam real HIGH_TIME = 4000.0;
    localparam real LOW_TIME = 4000.0;

    reg START = 1'b0;
    reg STOP = 1'b0;
    reg RANGE = 1'b0;
    wire OUT_START;
    wire OUT_STOP;

    time_amplifier #(
        .STEP_RANGE0(STEP_RANGE0), .STEP_RANGE1(STEP_RANGE1),
        .SKEW_RANGE0(SKEW_RANGE0), .SKEW_RANGE1(SKEW_RANGE1),
        .OFFSET_RANGE0(OFFSET_RANGE0), .OFFSET_RANGE1(OFFSET_RANGE1),
        .STOP_STAGE(STOP_STAGE), .GAIN_STAGE(GAIN_STAGE),
        .BRANCH_DELAY(BRANCH_DELAY), .LATENCY(LATENCY)
    ) dut (
        .START(START), .STOP(STOP), .RANGE(RANGE),
        .OUT_START(OUT_START), .OUT_STOP(OUT_STOP)
    );

    real    out_start_at;
    real    out_stop_at;
    integer start_rises;
    integer stop_rises;

    always @(posedge OUT_START) begin
        out_start_at = $realtime;
        start_rises = start_rises + 1;
    end

    always @(posedge OUT_STOP) begin
        out_stop_at = $realtime;
        stop_rises = stop_rises + 1;
    end

    // One event from rest; a STOP at or before START rises first. Without a STOP the line reads
    // "missing" as its input.
    task automatic event_at(input real interval, input reg with_stop);
        begin
            start_rises = 0;
            stop_rises = 0;
            if (with_stop && interval <= 0.0) begin
                STOP = 1'b1;
                #(-interval) START = 1'b1;
            end else begin
                START = 1'b1;
                if (with_stop)
                    #(interval) STOP = 1'b1;
            end
            #(HIGH_TIME);
            START = 1'b0;
            STOP = 1'b0;
            #(LOW_TIME);
            if (start_rises != 1 || stop_rises != 1)
                $display("sweep: error, %0d and %0d output edges at range %0d", start_rises,
                         stop_rises, RANGE);
            else if (with_stop)
                $display("%0d %.2f %0d %.4f", RANGE, interval, dut.code, out_stop_at - out_start_at);
            else
                $display("%0d missing %0d %.4f", RANGE, dut.code, out_stop_at - out_start_at);
        end
    endtask

    integer range_index;
    integer index;
    integer last;

    initial begin
        // No output edge without START
        start_rises = 0;
        stop_rises = 0;
        #(LOW_TIME) STOP = 1'b1;
        #(HIGH_TIME) STOP = 1'b0;
        #(LOW_TIME);
        if (start_rises != 0 || stop_rises != 0)
            $display("sweep: error, output edges without START");

        // From a little below 0 to beyond twice the range (120 ps at range 0, 240 ps at range 1)
        for (range_index = 0; range_index < 2; range_index = range_index + 1) begin
            RANGE = range_index;
            #(LOW_TIME);
            last = (range_index + 1) * 2500;
            for (index = FIRST; index <= last; index = index + 1)
                event_at(index * INPUT_STEP, 1'b1);
            event_at(0.0, 1'b0);
        end
        $finish(0);
    end
endmodule
