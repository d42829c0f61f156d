`timescale 1ns / 1ps
`default_nettype none

module urbisk_sequencer (
    input  wire logic        clock,
    input  wire logic        reset_n,
    input  wire logic        run,
    input  wire logic        mode,
    output logic             power_down,
    output logic             standby,
    output logic             reset,
    output logic             sample,
    output logic             strobe,
    output logic [15:0]      sel,
    output logic [15:0]      rge_b,
    output logic [15:0]      rge
);

    // frame geometry
    localparam int unsigned ROW_CYCLES   = 100;
    localparam int unsigned ACTIVE_ROWS  = 16;
    localparam int unsigned FRAME_ROWS   = 64;
    localparam int unsigned WAKE_CYCLES  = 80;

    // the wake-up wait is the tail of the last idle row
    localparam logic [5:0] WAKE_ROW   = 6'(FRAME_ROWS - 1);
    localparam logic [6:0] WAKE_START = 7'(ROW_CYCLES - WAKE_CYCLES);
    localparam logic [6:0] STOP_CYCLE = WAKE_START - 7'd1;

    // row phases, signal mode then reset mode
    localparam logic [6:0] SELECT_FIRST        = 7'd1;
    localparam logic [6:0] SELECT_LAST         = 7'd99;
    localparam logic [6:0] STROBE_CYCLE        = 7'd96;
    localparam logic [6:0] SIGNAL_SAMPLE_FIRST = 7'd4;
    localparam logic [6:0] SIGNAL_SAMPLE_LAST  = 7'd23;
    localparam logic [6:0] SIGNAL_RESET_FIRST  = 7'd24;
    localparam logic [6:0] SIGNAL_RESET_LAST   = 7'd65;
    localparam logic [6:0] SIGNAL_GATE_FIRST   = 7'd25;
    localparam logic [6:0] SIGNAL_GATE_LAST    = 7'd64;
    localparam logic [6:0] SIGNAL_STEP_RISE    = 7'd26;
    localparam logic [6:0] SIGNAL_STEP_FALL    = 7'd65;
    localparam logic [6:0] RESET_SAMPLE_FIRST  = 7'd52;
    localparam logic [6:0] RESET_SAMPLE_LAST   = 7'd71;
    localparam logic [6:0] RESET_RESET_FIRST   = 7'd4;
    localparam logic [6:0] RESET_RESET_LAST    = 7'd45;
    localparam logic [6:0] RESET_GATE_FIRST    = 7'd5;
    localparam logic [6:0] RESET_GATE_LAST     = 7'd44;
    localparam logic [6:0] RESET_STEP_RISE     = 7'd6;
    localparam logic [6:0] RESET_STEP_FALL     = 7'd45;

    // input synchronisers
    logic [1:0] run_meta;
    logic [1:0] mode_meta;
    logic       run_sync;
    logic       mode_sync;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            run_meta  <= 2'b00;
            mode_meta <= 2'b00;
        end else begin
            run_meta  <= {run_meta[0], run};
            mode_meta <= {mode_meta[0], mode};
        end
    end

    assign run_sync  = run_meta[1];
    assign mode_sync = mode_meta[1];

    // row and cycle counters
    logic [6:0] cycle;
    logic [5:0] row;
    logic       frame_mode;
    logic       parked;
    logic [6:0] cycle_next;
    logic [5:0] row_next;
    logic       frame_mode_next;
    logic       parked_next;

    // A falling run enters power-down at once, even inside a row. The
    // stopped sequencer parks one cycle before the wake-up wait, so that a
    // rising run always gives the full 80 cycles before row 0. The reset
    // gates stay parked until row 0 starts.
    always_comb begin
        cycle_next      = cycle;
        row_next        = row;
        frame_mode_next = frame_mode;
        parked_next     = parked;
        if (!run_sync) begin
            cycle_next   = STOP_CYCLE;
            row_next     = WAKE_ROW;
            parked_next  = 1'b1;
        end else if (cycle == 7'(ROW_CYCLES - 1)) begin
            cycle_next = 7'd0;
            row_next   = row + 6'd1;
            if (row == WAKE_ROW) begin
                frame_mode_next = mode_sync;
                parked_next     = 1'b0;
            end
        end else begin
            cycle_next = cycle + 7'd1;
        end
    end

    // output decode of the next state
    logic        active_next;
    logic        power_down_next;
    logic        standby_next;
    logic        reset_next;
    logic        sample_next;
    logic        strobe_next;
    logic        gate_next;
    logic        step_rise_next;
    logic        step_fall_next;
    logic [15:0] sel_next;
    logic [15:0] rge_b_next;
    logic [15:0] rge_next;
    logic [3:0]  row_index_next;

    assign row_index_next = row_next[3:0];

    function automatic logic in_window(input logic [6:0] value,
                                       input logic [6:0] first_cycle,
                                       input logic [6:0] last_cycle);
        in_window = (value >= first_cycle) && (value <= last_cycle);
    endfunction

    always_comb begin
        active_next     = row_next < 6'(ACTIVE_ROWS);
        power_down_next = !active_next
                          && !((row_next == WAKE_ROW) && (cycle_next >= WAKE_START));
        // the bias bank wakes with the wait, so its lines settle before row 0
        standby_next    = !run_sync;
        if (frame_mode_next) begin
            sample_next    = in_window(cycle_next, RESET_SAMPLE_FIRST, RESET_SAMPLE_LAST);
            reset_next     = in_window(cycle_next, RESET_RESET_FIRST, RESET_RESET_LAST);
            gate_next      = in_window(cycle_next, RESET_GATE_FIRST, RESET_GATE_LAST);
            step_rise_next = cycle_next == RESET_STEP_RISE;
            step_fall_next = cycle_next == RESET_STEP_FALL;
        end else begin
            sample_next    = in_window(cycle_next, SIGNAL_SAMPLE_FIRST, SIGNAL_SAMPLE_LAST);
            reset_next     = in_window(cycle_next, SIGNAL_RESET_FIRST, SIGNAL_RESET_LAST);
            gate_next      = in_window(cycle_next, SIGNAL_GATE_FIRST, SIGNAL_GATE_LAST);
            step_rise_next = cycle_next == SIGNAL_STEP_RISE;
            step_fall_next = cycle_next == SIGNAL_STEP_FALL;
        end
        sample_next = sample_next && active_next;
        reset_next  = reset_next && active_next;
        strobe_next = active_next && (cycle_next == STROBE_CYCLE);

        // rge_b high outside standby, its wait and the loop
        sel_next   = '0;
        rge_b_next = {16{!parked_next}};
        rge_next   = rge;
        if (active_next) begin
            if (in_window(cycle_next, SELECT_FIRST, SELECT_LAST)) begin
                sel_next[row_index_next] = 1'b1;
            end
            if (gate_next) begin
                rge_b_next[row_index_next] = 1'b0;
            end
            if (step_rise_next) begin
                rge_next[row_index_next] = 1'b1;
            end
            if (step_fall_next) begin
                rge_next[row_index_next] = 1'b0;
            end
        end

        // Raise every rge one cycle after standby has pulled every rge_b
        // low, so that M4 takes the edge, and keep it high until the end of
        // its row's first reset, so that a parked rg is never stepped.
        if (parked) begin
            rge_next = '1;
        end
    end

    // registered state and outputs
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            cycle      <= STOP_CYCLE;
            row        <= WAKE_ROW;
            frame_mode <= 1'b0;
            parked     <= 1'b1;
            power_down <= 1'b1;
            standby    <= 1'b1;
            reset      <= 1'b0;
            sample     <= 1'b0;
            strobe     <= 1'b0;
            sel        <= '0;
            rge_b      <= '0;
            rge        <= '1;
        end else begin
            cycle      <= cycle_next;
            row        <= row_next;
            frame_mode <= frame_mode_next;
            parked     <= parked_next;
            power_down <= power_down_next;
            standby    <= standby_next;
            reset      <= reset_next;
            sample     <= sample_next;
            strobe     <= strobe_next;
            sel        <= sel_next;
            rge_b      <= rge_b_next;
            rge        <= rge_next;
        end
    end

endmodule

`default_nettype wire
