`timescale 1ns / 1ps
`default_nettype none

module urbisk_model_record;

    localparam realtime CLOCK_PERIOD = 50.0;

    logic clock = 1'b0;
    logic reset_n = 1'b0;
    logic run = 1'b0;
    logic mode = 1'b1;

    logic        power_down;
    logic        standby;
    logic        reset;
    logic        sample;
    logic        strobe;
    logic [15:0] sel;
    logic [15:0] rge_b;
    logic [15:0] rge;
    real         photocurrent [16];
    real         out;

    always #(CLOCK_PERIOD / 2) clock = ~clock;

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

    urbisk_column_model model (
        .power_down   (power_down),
        .standby      (standby),
        .reset        (reset),
        .sample       (sample),
        .sel          (sel),
        .rge_b        (rge_b),
        .rge          (rge),
        .photocurrent (photocurrent),
        .out          (out)
    );

    // Even rows stay dark and odd rows take full scale. The first frame
    // after standby reads the level of the first reset, so one more frame
    // than recorded is run and the analysis drops frame 1.
    integer frames;
    real full_scale;

    initial begin
        if (!$value$plusargs("frames=%d", frames)) $fatal(1, "urbisk_model_record: no +frames=N");
        if (!$value$plusargs("full_scale=%f", full_scale)) $fatal(1, "urbisk_model_record: no +full_scale=AMPERES");
        for (int k = 0; k < 16; k++) photocurrent[k] = (k % 2 == 1) ? full_scale : 0.0;
        #(2 * CLOCK_PERIOD + CLOCK_PERIOD / 2) reset_n = 1'b1;
        run = 1'b1;
        wait (model.frame == frames + 1);
        @(posedge power_down);
        if (model.violations != 0) $fatal(1, "urbisk_model_record: %0d protocol violations", model.violations);
        $finish;
    end

endmodule

`default_nettype wire
