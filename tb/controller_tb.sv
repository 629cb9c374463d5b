`timescale 1fs/1fs

module controller_tb;

    localparam longint PS = 1000;
    localparam longint NS = 1_000_000;
    localparam longint CLOCK_HALF = 10 * NS;

    localparam int START_CYCLES = 4;
    localparam int WINDOW_CYCLES = 50;
    localparam int HOLD_CYCLES = 4;
    localparam int SETTLE_CYCLES = 10;
    localparam longint DONE_LIMIT = 2000 * NS;
    localparam int RUN_CYCLES = 150;
    localparam int AFTER_DONE_CYCLES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    int count_n = 100;
    int count_p = 100;
    longint phase_n = 0;
    longint phase_p = 0;
    logic [1:0] vddio_pair = 2'b01;
    logic [1:0] vdd_pair = 2'b01;

    logic ring_n, ring_p;
    logic above_low_boundary, above_high_boundary;
    logic string_enable, ring_enable, compare_clock, compare_select;
    logic output_enable, done;
    logic [2:0] ncode, pcode;

    controller dut (
        .clk(clk),
        .rst_n(rst_n),
        .ring_n(ring_n),
        .ring_p(ring_p),
        .above_low_boundary(above_low_boundary),
        .above_high_boundary(above_high_boundary),
        .string_enable(string_enable),
        .ring_enable(ring_enable),
        .compare_clock(compare_clock),
        .compare_select(compare_select),
        .ncode(ncode),
        .pcode(pcode),
        .output_enable(output_enable),
        .done(done)
    );

    ring_model ring_n_model (.enable(ring_enable), .count(count_n), .phase(phase_n), .ring(ring_n));
    ring_model ring_p_model (.enable(ring_enable), .count(count_p), .phase(phase_p), .ring(ring_p));

    // the first sample finds the latch holding the pair that no supply gives
    comparator_model #(.START(2'b10)) comparators (
        .strobe(compare_clock),
        .select(compare_select),
        .vddio_pair(vddio_pair),
        .vdd_pair(vdd_pair),
        .above_high_boundary(above_high_boundary),
        .above_low_boundary(above_low_boundary)
    );

    always #(CLOCK_HALF) clk = ~clk;

    // failure log
    int failures = 0;
    int sample = -1;

    task automatic fail(input string message);
        failures++;
        $display("FAIL sample %0d at %0.3f ns: %s", sample, $realtime / NS, message);
    endtask

    function automatic logic code_bad(input logic [2:0] code);
        return code === 3'd0 || ^code === 1'bx;
    endfunction

    task automatic check_reset_state(input string when);
        if (string_enable !== 1'b1)
            fail($sformatf("string_enable %b %s", string_enable, when));
        if (ring_enable !== 1'b0)
            fail($sformatf("ring_enable %b %s", ring_enable, when));
        if (compare_clock !== 1'b0)
            fail($sformatf("compare_clock %b %s", compare_clock, when));
        if (compare_select !== 1'b0)
            fail($sformatf("compare_select %b %s", compare_select, when));
        if (output_enable !== 1'b0)
            fail($sformatf("output_enable %b %s", output_enable, when));
        if (done !== 1'b0)
            fail($sformatf("done %b %s", done, when));
        if (code_bad(ncode) || code_bad(pcode))
            fail($sformatf("codes %b %b %s", ncode, pcode, when));
    endtask

    // codes at every change once reset has been asserted
    logic reset_seen = 1'b0;

    always @(ncode or pcode)
        if (reset_seen && (code_bad(ncode) || code_bad(pcode)))
            fail($sformatf("codes moved to %b %b", ncode, pcode));

    // one calibration as the ports show it, in falling clock edges counted from release
    logic running = 1'b0;
    longint release_time;
    longint done_time;
    int cycle;
    int strobes;
    int strobe_cycle [0:3];
    logic strobe_select [0:3];
    int ring_rises;
    int ring_rise_cycle;
    int ring_fall_cycle;
    int select_rise_cycle;
    logic [2:0] latched_n, latched_p;
    logic previous_clock, previous_select, previous_ring, previous_done;

    task automatic clear_record();
        cycle = 0;
        strobes = 0;
        ring_rises = 0;
        ring_rise_cycle = -1;
        ring_fall_cycle = -1;
        select_rise_cycle = -1;
        done_time = -1;
        previous_clock = 1'b0;
        previous_select = 1'b0;
        previous_ring = 1'b0;
        previous_done = 1'b0;
    endtask

    always @(negedge rst_n) begin
        running = 1'b0;
        #(PS);
        if (rst_n === 1'b0)
            check_reset_state("1 ps after reset assertion");
    end

    always @(posedge done)
        if (running)
            done_time = $time;

    always @(negedge clk) begin
        if (rst_n === 1'b0)
            check_reset_state("during reset");
        else if (running) begin
            cycle++;

            if (compare_clock === 1'b1 && previous_clock !== 1'b1) begin
                if (strobes < 4) begin
                    strobe_cycle[strobes] = cycle;
                    strobe_select[strobes] = compare_select;
                end
                strobes++;
            end
            if (compare_select !== previous_select && (compare_clock === 1'b1 || previous_clock === 1'b1))
                fail("compare_select moved on an edge that starts or ends a strobe");
            if (compare_select === 1'b1 && previous_select !== 1'b1 && select_rise_cycle < 0)
                select_rise_cycle = cycle;

            if (ring_enable === 1'b1 && previous_ring !== 1'b1) begin
                ring_rises++;
                ring_rise_cycle = cycle;
            end
            if (ring_enable !== 1'b1 && previous_ring === 1'b1 && ring_fall_cycle < 0)
                ring_fall_cycle = cycle;

            if (string_enable !== ~done)
                fail($sformatf("string_enable %b with done %b", string_enable, done));
            if (output_enable !== done)
                fail($sformatf("output_enable %b with done %b", output_enable, done));

            if (done === 1'b1 && previous_done === 1'b1) begin
                if (ring_enable !== 1'b0 || compare_clock !== 1'b0 || compare_select !== 1'b0)
                    fail($sformatf("ring_enable %b, compare_clock %b, compare_select %b after done",
                                   ring_enable, compare_clock, compare_select));
                if (ncode !== latched_n || pcode !== latched_p)
                    fail($sformatf("codes moved from %0d %0d to %0d %0d after done", latched_n, latched_p, ncode, pcode));
            end
            if (done !== 1'b1 && previous_done === 1'b1)
                fail("done fell without a reset");
            latched_n = ncode;
            latched_p = pcode;

            previous_clock = compare_clock;
            previous_select = compare_select;
            previous_ring = ring_enable;
            previous_done = done;
        end
    end

    // stimulus
    task automatic off_edge();
        if ($time % CLOCK_HALF == 0)
            #(PS);
    endtask

    task automatic pulse_reset(input longint hold_ps);
        off_edge();
        reset_seen = 1'b1;
        rst_n = 1'b0;
        #(hold_ps * PS);
        off_edge();
        clear_record();
        running = 1'b1;
        release_time = $time;
        rst_n = 1'b1;
    endtask

    task automatic finish_calibration(input int expected_n, input int expected_p);
        for (int i = 0; i < RUN_CYCLES && !(done === 1'b1 && done_time >= 0); i++)
            @(negedge clk);

        if (done !== 1'b1 || done_time < 0)
            fail($sformatf("done not raised within %0d cycles of release", RUN_CYCLES));
        else begin
            if (done_time - release_time > DONE_LIMIT)
                fail($sformatf("done %0.3f ns after release", real'(done_time - release_time) / NS));
            repeat (AFTER_DONE_CYCLES) @(negedge clk);

            if (strobes != 2)
                fail($sformatf("%0d compare strobes", strobes));
            else begin
                if (strobe_select[0] !== 1'b0 || strobe_select[1] !== 1'b1)
                    fail($sformatf("compare_select %b at the first strobe and %b at the second",
                                   strobe_select[0], strobe_select[1]));
                if (select_rise_cycle <= strobe_cycle[0] || select_rise_cycle >= strobe_cycle[1])
                    fail("compare_select not raised between the strobes");
                else if (strobe_cycle[1] - select_rise_cycle < SETTLE_CYCLES)
                    fail($sformatf("second strobe %0d cycles after compare_select", strobe_cycle[1] - select_rise_cycle));
                if (ring_rises != 1)
                    fail($sformatf("ring_enable rose %0d times", ring_rises));
                else if (strobe_cycle[0] - ring_rise_cycle != START_CYCLES + WINDOW_CYCLES)
                    fail($sformatf("ring_enable rose %0d cycles before the first strobe", strobe_cycle[0] - ring_rise_cycle));
                if (ring_fall_cycle - strobe_cycle[0] != HOLD_CYCLES)
                    fail($sformatf("ring_enable fell %0d cycles after the first strobe", ring_fall_cycle - strobe_cycle[0]));
            end

            $display("codes %0d %0d %0d", sample, ncode, pcode);
            if (expected_n != 0 && (ncode !== expected_n || pcode !== expected_p))
                fail($sformatf("codes %0d %0d, expected %0d %0d (counts %0d %0d, pairs %b %b)",
                               ncode, pcode, expected_n, expected_p, count_n, count_p, vddio_pair, vdd_pair));
        end
    endtask

    task automatic interrupt_at(input int phase, input longint delay_ps, input longint hold_ps,
                                input int expected_n, input int expected_p);
        case (phase)
            1: ;
            2: for (int i = 0; i < RUN_CYCLES && ring_enable !== 1'b1; i++)
                   @(negedge clk);
            3: for (int i = 0; i < RUN_CYCLES && strobes < 1; i++)
                   @(negedge clk);
            4: finish_calibration(expected_n, expected_p);
            default: fail($sformatf("unknown reset phase %0d", phase));
        endcase
        #(delay_ps * PS);
        off_edge();

        case (phase)
            1: if (strobes != 0 || ring_rises > 0 && cycle - ring_rise_cycle >= START_CYCLES)
                   fail("reset meant for before the window came later");
            2: if (ring_enable !== 1'b1 || strobes != 0)
                   fail("reset meant for the window came outside it");
            3: if (strobes != 1 || done === 1'b1)
                   fail("reset meant for between the strobes came outside them");
            4: if (done !== 1'b1)
                   fail("reset meant for after done came before it");
            default: ;
        endcase
        pulse_reset(hold_ps);
    endtask

    int file;
    int total;
    int status;
    string path;
    int expected_n, expected_p, first_pair, second_pair, next_n, next_p;
    longint start_offset_ps, hold_ps, interrupt, interrupt_delay_ps, interrupt_hold_ps, next_phase_n, next_phase_p;

    initial begin
        if (!$value$plusargs("samples=%s", path))
            fail("no +samples=FILE");
        else begin
            file = $fopen(path, "r");
            if (file == 0)
                fail($sformatf("cannot open %s", path));
            else begin
                status = $fscanf(file, "%d\n", total);
                if (status != 1 || total < 1)
                    fail($sformatf("%s does not begin with its sample count", path));
                for (sample = 0; sample < total; sample++) begin
                    status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                                     next_n, next_p, first_pair, second_pair, expected_n, expected_p,
                                     start_offset_ps, hold_ps, interrupt, interrupt_delay_ps,
                                     interrupt_hold_ps, next_phase_n, next_phase_p);
                    if (status != 13) begin
                        fail($sformatf("%s: line of sample %0d unreadable", path, sample));
                        break;
                    end

                    count_n = next_n;
                    count_p = next_p;
                    phase_n = next_phase_n;
                    phase_p = next_phase_p;
                    vddio_pair = first_pair[1:0];
                    vdd_pair = second_pair[1:0];

                    @(posedge clk);
                    #(start_offset_ps * PS);
                    pulse_reset(hold_ps);
                    if (interrupt != 0)
                        interrupt_at(interrupt, interrupt_delay_ps, interrupt_hold_ps, expected_n, expected_p);
                    finish_calibration(expected_n, expected_p);
                end
                if (sample == total && $fscanf(file, "%d", status) == 1)
                    fail($sformatf("%s holds more than %0d samples", path, total));
                $fclose(file);
            end
        end
        $display("samples = %0d", sample < 0 ? 0 : sample);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
