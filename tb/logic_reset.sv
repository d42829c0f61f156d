`timescale 1ns / 1ps
`default_nettype none

module logic_reset;

    localparam int FRAME_CYCLES = 64 * 100;

    logic clock   = 1'b0;
    logic reset_n = 1'b1;
    logic run     = 1'b0;
    logic mode    = 1'b0;

    logic        power_down;
    logic        standby;
    logic        reset;
    logic        sample;
    logic        strobe;
    logic [15:0] sel;
    logic [15:0] rge_b;
    logic [15:0] rge;

    // 20 MHz
    always #25 clock = ~clock;

    initial $timeformat(-9, 0, "", 0);

    urbisk_sequencer sequencer (
        .clock      (clock),
        .reset_n    (reset_n),
        .run        (run),
        .mode       (mode),
        .power_down (power_down),
        .standby    (standby),
        .reset      (reset),
        .sample     (sample),
        .strobe     (strobe),
        .sel        (sel),
        .rge_b      (rge_b),
        .rge        (rge)
    );

    logic [52:0] outputs;
    assign outputs = {power_down, standby, reset, sample, strobe, sel, rge_b, rge};

    int unknown_outputs = 0;
    bit checking = 1'b0;

    task automatic count_unknown(input string moment);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if ((outputs[bit_index] !== 1'b0) && (outputs[bit_index] !== 1'b1)) begin
                count++;
            end
        end
        if ((count > 0) && (unknown_outputs == 0)) begin
            $display("first unknown outputs at %0t ns, %s: %b", $time, moment, outputs);
        end
        unknown_outputs += count;
    endtask

    // every edge once the outputs have settled, and right after reset_n falls
    always @(posedge clock) begin
        #1;
        if (checking) count_unknown("after a rising edge");
    end

    always @(negedge clock) begin
        if (checking) count_unknown("at a falling edge");
    end

    always @(negedge reset_n) begin
        #1;
        checking = 1'b1;
        count_unknown("after reset_n fell");
    end

    // Each reset falls between clock edges and holds run and mode at one
    // value, and each release drives them known, since an unknown run or
    // mode after the release would reach the outputs through the
    // synchronisers whatever the reset did.
    task automatic hold_reset(input logic level, input int cycles);
        @(posedge clock);
        #10;
        reset_n = 1'b0;
        run     = level;
        mode    = level;
        repeat (cycles) @(negedge clock);
    endtask

    initial begin
        // run and mode low in reset, from the unknown state at time zero
        #10;
        reset_n = 1'b0;
        repeat (4) @(negedge clock);
        reset_n = 1'b1;
        repeat (20) @(negedge clock);
        run = 1'b1;
        repeat (FRAME_CYCLES / 2) @(negedge clock);
        mode = 1'b1;
        repeat (FRAME_CYCLES / 2 + 600) @(negedge clock);

        // run and mode low again, from inside a reset-mode row
        hold_reset(1'b0, 4);
        reset_n = 1'b1;
        repeat (20) @(negedge clock);
        run = 1'b1;
        repeat (FRAME_CYCLES + 300) @(negedge clock);

        // run and mode high in reset, released running
        hold_reset(1'b1, 4);
        reset_n = 1'b1;
        repeat (FRAME_CYCLES + 700) @(negedge clock);

        // run and mode unknown in reset, released running in signal mode
        hold_reset(1'bx, 4);
        run  = 1'b1;
        mode = 1'b0;
        @(negedge clock);
        reset_n = 1'b1;
        repeat (FRAME_CYCLES + 1100) @(negedge clock);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
