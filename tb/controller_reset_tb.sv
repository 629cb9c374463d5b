`timescale 1fs/1fs

module controller_reset_tb;

    localparam longint PS = 1000;
    localparam longint NS = 1_000_000;
    localparam longint CLOCK_HALF = 10 * NS;
    localparam int RESET_CYCLES = 5;
    localparam int RUN_CYCLES = 30;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic inputs_known = 1'b0;

    logic ring_n_model_out, ring_p_model_out;
    logic ring_n, ring_p;
    logic above_low_boundary, above_high_boundary;
    logic string_enable, ring_enable, compare_clock, compare_select;
    logic output_enable, done;
    logic [2:0] ncode, pcode;

    // every input is unknown at power-up and becomes known while reset is still held
    assign ring_n = inputs_known ? ring_n_model_out : 1'bx;
    assign ring_p = inputs_known ? ring_p_model_out : 1'bx;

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

    ring_model ring_n_model (.enable(ring_enable), .count(120), .phase(64'd3_100_000), .ring(ring_n_model_out));
    ring_model ring_p_model (.enable(ring_enable), .count(110), .phase(64'd1_700_000), .ring(ring_p_model_out));

    // the comparator latch is unknown until its first strobe
    comparator_model #(.START(2'bxx)) comparators (
        .strobe(compare_clock),
        .select(compare_select),
        .vddio_pair(2'b01),
        .vdd_pair(2'b11),
        .above_high_boundary(above_high_boundary),
        .above_low_boundary(above_low_boundary)
    );

    always #(CLOCK_HALF) clk = ~clk;

    int unknowns = 0;
    int checks = 0;

    task automatic check_bit(input string name, input logic value, input string when);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN %s = %b at %0.3f ns, %s", name, value, $realtime / NS, when);
        end
    endtask

    // each output bit on its own, because $isunknown of a concatenation misreads in Icarus
    task automatic check_outputs(input string when);
        checks++;
        check_bit("string_enable", string_enable, when);
        check_bit("ring_enable", ring_enable, when);
        check_bit("compare_clock", compare_clock, when);
        check_bit("compare_select", compare_select, when);
        check_bit("output_enable", output_enable, when);
        check_bit("done", done, when);
        for (int i = 0; i < 3; i++) begin
            check_bit($sformatf("ncode[%0d]", i), ncode[i], when);
            check_bit($sformatf("pcode[%0d]", i), pcode[i], when);
        end
    endtask

    // every falling clock edge from the first reset assertion on
    logic checking = 1'b0;

    always @(negedge clk)
        if (checking)
            check_outputs(rst_n === 1'b0 ? "during reset" : "after release");

    task automatic pulse_reset(input longint hold, input string scene);
        checking = 1'b1;
        rst_n = 1'b0;
        #(PS);
        check_outputs({"1 ps after reset assertion, ", scene});
        #(hold);
        rst_n = 1'b1;
        #(PS);
        check_outputs({"1 ps after release, ", scene});
    endtask

    initial begin
        // power-up: reset and inputs unknown, then reset asserted between clock edges
        #(35 * NS);
        pulse_reset(RESET_CYCLES * 2 * CLOCK_HALF, "power-up");

        // in the counting window
        @(posedge ring_enable);
        #(400 * NS + 7 * PS);
        pulse_reset(RESET_CYCLES * 2 * CLOCK_HALF, "in the window");

        // between the two strobes
        @(posedge compare_clock);
        #(100 * NS + 7 * PS);
        pulse_reset(RESET_CYCLES * 2 * CLOCK_HALF, "between the strobes");

        // a pulse shorter than one clock cycle after done
        @(posedge done);
        #(200 * NS + 7 * PS);
        pulse_reset(4 * NS, "short pulse after done");

        @(posedge done);
        repeat (RUN_CYCLES) @(negedge clk);

        $display("reset_checks = %0d", checks);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(60 * NS);
        inputs_known = 1'b1;
    end

    // a run that loses its way still ends with a count
    initial begin
        #(20_000 * NS);
        unknowns++;
        $display("UNKNOWN the reset test did not finish within 20 us");
        $display("reset_checks = %0d", checks);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
