`timescale 1ns / 1ps
`default_nettype none

module logic_bench;

    // frame geometry
    localparam int ROW_CYCLES   = 100;
    localparam int ACTIVE_ROWS  = 16;
    localparam int FRAME_ROWS   = 64;
    localparam int WAIT_CYCLES  = 80;
    localparam int SELECT_FIRST = 1;
    localparam int SELECT_LAST  = 99;
    localparam int STROBE_CYCLE = 96;

    // read-out checks
    localparam real FULL_SCALE    = 18e-12;
    localparam real RESET_SPREAD  = 5e-3;
    localparam int  JUDGED_FRAMES = 2;

    // limits by count
    localparam int REPORTED_MISMATCHES = 20;
    localparam int WAIT_LIMIT          = 3 * FRAME_ROWS * ROW_CYCLES;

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
    real         photocurrent [16];
    real         out;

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

    // row table, signal mode then reset mode
    function automatic bit between(input int cycle, input int first, input int last);
        return (cycle >= first) && (cycle <= last);
    endfunction

    function automatic bit sample_high(input bit reset_mode, input int cycle);
        return reset_mode ? between(cycle, 52, 71) : between(cycle, 4, 23);
    endfunction

    function automatic bit reset_high(input bit reset_mode, input int cycle);
        return reset_mode ? between(cycle, 4, 45) : between(cycle, 24, 65);
    endfunction

    function automatic bit loop_closed(input bit reset_mode, input int cycle);
        return reset_mode ? between(cycle, 5, 44) : between(cycle, 25, 64);
    endfunction

    function automatic int step_rise_cycle(input bit reset_mode);
        return reset_mode ? 6 : 26;
    endfunction

    function automatic int step_fall_cycle(input bit reset_mode);
        return reset_mode ? 45 : 65;
    endfunction

    // reference state
    typedef enum {STANDBY, WAITING, RUNNING} state_t;

    state_t      state = STANDBY;
    int          wait_count;
    int          frame_number = 0;
    int          row;
    int          cycle;
    bit          frame_mode;
    bit          after_standby;
    logic [15:0] rge_level = '1;
    logic [1:0]  run_stages;
    logic [1:0]  mode_stages;

    // Model the two synchroniser flip-flops of run and mode. A change that
    // the bench makes between two clock edges acts on the outputs at the
    // third rising edge after it, and the bench allows no other latency.
    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            run_stages  <= 2'b00;
            mode_stages <= 2'b00;
        end else begin
            run_stages  <= {run_stages[0], run};
            mode_stages <= {mode_stages[0], mode};
        end
    end

    // mode counts only at the edge that starts row 0
    task automatic start_frame();
        after_standby = (state == WAITING);
        state         = RUNNING;
        row           = 0;
        cycle         = 0;
        frame_mode    = mode_stages[1];
        frame_number++;
    endtask

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state     = STANDBY;
            rge_level = '1;
        end else if (!run_stages[1]) begin
            // every rge_b falls at once, every rge rises one cycle later
            if (state == STANDBY) begin
                rge_level = '1;
            end
            state = STANDBY;
        end else begin
            case (state)
                STANDBY: begin
                    state      = WAITING;
                    wait_count = 1;
                end
                WAITING: begin
                    if (wait_count == WAIT_CYCLES) begin
                        start_frame();
                    end else begin
                        wait_count++;
                    end
                end
                RUNNING: begin
                    cycle++;
                    if (cycle == ROW_CYCLES) begin
                        cycle = 0;
                        row++;
                        if (row == FRAME_ROWS) begin
                            start_frame();
                        end
                    end
                    if (row < ACTIVE_ROWS) begin
                        if (cycle == step_rise_cycle(frame_mode)) begin
                            rge_level[row] = 1'b1;
                        end
                        if (cycle == step_fall_cycle(frame_mode)) begin
                            rge_level[row] = 1'b0;
                        end
                    end
                end
            endcase
        end
    end

    // expected outputs
    logic        power_down_expected;
    logic        standby_expected;
    logic        reset_expected;
    logic        sample_expected;
    logic        strobe_expected;
    logic [15:0] sel_expected;
    logic [15:0] rge_b_expected;
    logic [15:0] rge_expected;

    task automatic expect_outputs();
        power_down_expected = 1'b1;
        standby_expected    = 1'b0;
        reset_expected      = 1'b0;
        sample_expected     = 1'b0;
        strobe_expected     = 1'b0;
        sel_expected        = '0;
        rge_b_expected      = '1;
        rge_expected        = rge_level;
        case (state)
            STANDBY: begin
                standby_expected = 1'b1;
                rge_b_expected   = '0;
            end
            WAITING: begin
                power_down_expected = 1'b0;
                rge_b_expected      = '0;
            end
            RUNNING: begin
                if (row < ACTIVE_ROWS) begin
                    power_down_expected = 1'b0;
                    reset_expected      = reset_high(frame_mode, cycle);
                    sample_expected     = sample_high(frame_mode, cycle);
                    strobe_expected     = (cycle == STROBE_CYCLE);
                    sel_expected[row]   = between(cycle, SELECT_FIRST, SELECT_LAST);
                    rge_b_expected[row] = !loop_closed(frame_mode, cycle);
                end else if ((row == FRAME_ROWS - 1) && (ROW_CYCLES - cycle <= WAIT_CYCLES)) begin
                    // the wake before row 0, last 80 cycles of every frame
                    power_down_expected = 1'b0;
                end
            end
        endcase
    endtask

    // cycle by cycle comparison
    int failures = 0;
    int mismatches_reported = 0;

    function automatic string place();
        case (state)
            STANDBY: return "standby";
            WAITING: return $sformatf("wait cycle %0d", wait_count);
            default: return $sformatf("frame %0d row %0d cycle %0d", frame_number, row, cycle);
        endcase
    endfunction

    task automatic report(input string name, input string seen, input string expected);
        failures++;
        if (mismatches_reported < REPORTED_MISMATCHES) begin
            mismatches_reported++;
            $display("mismatch at %0t ns, %s: %s is %s, the table gives %s",
                     $time, place(), name, seen, expected);
        end
    endtask

    task automatic compare_line(input string name, input logic seen, input logic expected);
        if (seen !== expected) begin
            report(name, $sformatf("%b", seen), $sformatf("%b", expected));
        end
    endtask

    task automatic compare_bus(input string name, input logic [15:0] seen, input logic [15:0] expected);
        if (seen !== expected) begin
            report(name, $sformatf("%b", seen), $sformatf("%b", expected));
        end
    endtask

    bit checking = 1'b0;

    always @(negedge clock) begin
        if (checking) begin
            expect_outputs();
            compare_line("power_down", power_down, power_down_expected);
            compare_line("standby", standby, standby_expected);
            compare_line("reset", reset, reset_expected);
            compare_line("sample", sample, sample_expected);
            compare_line("strobe", strobe, strobe_expected);
            compare_bus("sel", sel, sel_expected);
            compare_bus("rge_b", rge_b, rge_b_expected);
            compare_bus("rge", rge, rge_expected);
        end
    end

    // Photocurrents go to the rows in a scrambled order, so that a value
    // that only follows the row number cannot pass the read-out check.
    int level [16];

    initial begin
        for (int k = 0; k < 16; k++) begin
            level[k]        = (7 * k) % 16;
            photocurrent[k] = FULL_SCALE * level[k] / 15.0;
        end
    end

    // read-out at the strobes
    real strobe_value [16];
    int  signal_frames_judged = 0;
    int  reset_frames_judged  = 0;

    function automatic bit is_number(input real value);
        return value == value;
    endfunction

    task automatic judge_signal_frame();
        int darker;
        int brighter;
        for (int step = 1; step < 16; step++) begin
            for (int k = 0; k < 16; k++) begin
                if (level[k] == step - 1) darker = k;
                if (level[k] == step) brighter = k;
            end
            if (!(is_number(strobe_value[brighter]) && is_number(strobe_value[darker])
                  && strobe_value[brighter] < strobe_value[darker])) begin
                failures++;
                $display("read-out of frame %0d: row %0d at %.3g A gives %.4f V, not below row %0d at %.3g A with %.4f V",
                         frame_number, brighter, photocurrent[brighter], strobe_value[brighter],
                         darker, photocurrent[darker], strobe_value[darker]);
            end
        end
        signal_frames_judged++;
    endtask

    task automatic judge_reset_frame();
        real lowest;
        real highest;
        bit  numbers;
        lowest  = strobe_value[0];
        highest = strobe_value[0];
        numbers = 1'b1;
        for (int k = 0; k < 16; k++) begin
            numbers = numbers && is_number(strobe_value[k]);
            if (strobe_value[k] < lowest) lowest = strobe_value[k];
            if (strobe_value[k] > highest) highest = strobe_value[k];
        end
        if (!numbers || (highest - lowest > RESET_SPREAD)) begin
            failures++;
            $display("read-out of frame %0d in reset mode spreads from %.4f V to %.4f V",
                     frame_number, lowest, highest);
        end
        reset_frames_judged++;
    endtask

    always @(negedge clock) begin
        if (checking && (state == RUNNING) && (row < ACTIVE_ROWS)) begin
            if (cycle == STROBE_CYCLE) begin
                strobe_value[row] = out;
            end
            // every strobe of the frame is in, since a standby restarts it
            if ((row == ACTIVE_ROWS - 1) && (cycle == STROBE_CYCLE + 1)) begin
                if (frame_mode) begin
                    judge_reset_frame();
                end else if (!after_standby) begin
                    // Leave out the first signal-mode frame after standby,
                    // since its exposure began in standby.
                    judge_signal_frame();
                end
            end
        end
    end

    // stimulus
    task automatic wait_for(input int frame_wanted, input int row_wanted, input int cycle_wanted);
        int count;
        count = 0;
        @(negedge clock);
        while (!((state == RUNNING) && (frame_number == frame_wanted)
                 && (row == row_wanted) && (cycle == cycle_wanted))) begin
            count++;
            if (count > WAIT_LIMIT) begin
                failures++;
                $display("frame %0d row %0d cycle %0d never came", frame_wanted, row_wanted, cycle_wanted);
                end_test();
            end
            @(negedge clock);
        end
    endtask

    task automatic end_test();
        if (signal_frames_judged < JUDGED_FRAMES) begin
            failures++;
            $display("only %0d signal-mode frames were read out", signal_frames_judged);
        end
        if (reset_frames_judged < JUDGED_FRAMES) begin
            failures++;
            $display("only %0d reset-mode frames were read out", reset_frames_judged);
        end
        $display("failures = %0d", failures + model.violations);
        $finish;
    endtask

    // Inputs change on falling clock edges, half a cycle from the edges
    // that sample them.
    initial begin
        // reset at start, with the checks from the first falling edge
        #0 reset_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(negedge clock);
        reset_n = 1'b1;

        // standby at start, then the wait and frames 1 and 2 in signal mode
        repeat (40) @(negedge clock);
        run = 1'b1;

        // mode rises inside frame 2, frames 3 and 4 run in reset mode
        wait_for(2, 6, 50);
        mode = 1'b1;

        // mode falls inside frame 4, frame 5 runs whole in signal mode
        wait_for(4, 10, 50);
        mode = 1'b0;

        // run falls inside row 5 of frame 6, while its loop is closed
        wait_for(6, 5, 40);
        run = 1'b0;

        // standby, mode rises before the wait
        repeat (50) @(negedge clock);
        mode = 1'b1;
        repeat (150) @(negedge clock);
        run = 1'b1;

        // frame 7 is the first after standby in reset mode, and mode falls
        // inside frame 8
        wait_for(8, 3, 50);
        mode = 1'b0;

        // Mode rises two cycles before the edge that starts frame 10, inside
        // the synchroniser's latency, so frame 10 still runs in signal mode.
        // It falls three cycles before frame 11 starts, which is just in
        // time, so frame 11 runs in signal mode too.
        wait_for(9, FRAME_ROWS - 1, ROW_CYCLES - 2);
        mode = 1'b1;
        wait_for(10, FRAME_ROWS - 1, ROW_CYCLES - 3);
        mode = 1'b0;

        // frame 11 in signal mode, into its idle rows
        wait_for(11, 20, 0);
        end_test();
    end

endmodule

`default_nettype wire
