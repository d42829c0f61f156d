`timescale 1ns / 1ps

// The Icarus shim of d_cosim reads 32 bits of a port at most, so the 53
// outputs leave in two vectors. d_cosim lists the bits of each port most
// significant first.
module urbisk_sequencer_cosim (
    input  wire [1:0]  control,
    output wire [20:0] phase,
    output wire [31:0] reset_gate
);

    // 20 MHz clock
    reg clock = 1'b0;
    always #25 clock = ~clock;

    // Drive reset_n low after a zero delay, so that its falling edge reaches
    // the flip-flops at time 0 and every output is known from the start.
    // It rises on a falling clock edge, away from the active one.
    reg reset_n = 1'b1;
    initial begin
        #0 reset_n = 1'b0;
        #100 reset_n = 1'b1;
    end

    wire        power_down;
    wire        standby;
    wire        reset;
    wire        sample;
    wire        strobe;
    wire [15:0] sel;
    wire [15:0] rge_b;
    wire [15:0] rge;

    urbisk_sequencer sequencer (
        .clock      (clock),
        .reset_n    (reset_n),
        .run        (control[0]),
        .mode       (control[1]),
        .power_down (power_down),
        .standby    (standby),
        .reset      (reset),
        .sample     (sample),
        .strobe     (strobe),
        .sel        (sel),
        .rge_b      (rge_b),
        .rge        (rge)
    );

    // Send standby, power_down and rge inverted and invert them back in the netlist,
    // so that the zero that d_cosim starts from reads as standby at the
    // operating point.
    assign phase      = {~standby, ~power_down, reset, sample, strobe, sel};
    assign reset_gate = {~rge, rge_b};

endmodule
