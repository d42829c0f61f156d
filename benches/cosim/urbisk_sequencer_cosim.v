`timescale 1ns / 1ps

module urbisk_sequencer_cosim (
    input  wire [1:0]  control,
    output wire [35:0] drive
);

    // 20 MHz clock
    reg clock = 1'b0;
    always #25 clock = ~clock;

    // Release reset_n on a falling clock edge, so that the first active
    // edge sees a settled reset and no race.
    reg reset_n = 1'b0;
    initial #100 reset_n = 1'b1;

    wire        power_down;
    wire        reset;
    wire        sample;
    wire        strobe;
    wire [15:0] sel;
    wire [15:0] rge_b;

    urbisk_sequencer sequencer (
        .clock      (clock),
        .reset_n    (reset_n),
        .run        (control[0]),
        .mode       (control[1]),
        .power_down (power_down),
        .reset      (reset),
        .sample     (sample),
        .strobe     (strobe),
        .sel        (sel),
        .rge_b      (rge_b)
    );

    // bit order of the drive vector
    assign drive = {rge_b, sel, strobe, sample, reset, power_down};

endmodule
