module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ring_n,
    input  logic       ring_p,
    input  logic       above_low_boundary,
    input  logic       above_high_boundary,
    output logic       string_enable,
    output logic       ring_enable,
    output logic       compare_clock,
    output logic       compare_select,
    output logic [2:0] ncode,
    output logic [2:0] pcode,
    output logic       output_enable,
    output logic       done
);

    localparam int START_CYCLES = 4;
    localparam int WINDOW_CYCLES = 50;
    localparam int HOLD_CYCLES = 4;

    // the divider taps settle through about 14 kOhm into the 2 pF comparator inputs, and
    // calibration must end within 2 us of reset release
    localparam int SETTLE_CYCLES = 8;

    localparam logic [2:0] SAFE_CODE = 3'd4;

    localparam logic [1:0] CLASS_LOW = 2'd0;
    localparam logic [1:0] CLASS_NOMINAL = 2'd1;
    localparam logic [1:0] CLASS_HIGH = 2'd2;

    // code table, fitted by benches/code_table.py in make code-table on commit 72b342c to
    // schematic runs: det_count at tt, ss, ff, sf and fs, VDD 1.62, 1.74, 1.86 and 1.98 V, 0 and
    // 70 C; core_unit at the same points and VDDIO 3.0, 3.14, 3.3, 3.45 and 3.6 V; ctl_slew at
    // codes 2, 4 and 7, VDD 1.62 and 1.98 V, VDDIO 3.0 and 3.6 V, 0 and 70 C for the slew model,
    // and ctl_slew at the chosen codes of the 40 cases farthest from their aims. A reading on a
    // class boundary is fitted in both classes; the rise aims at 0.8 V/ns and the fall at
    // 0.84 V/ns, with a floor of 0.7 V/ns for the fall's delay.

    // ncode follows count_n, because the pull-down's gate drive is VDD like the ring's, with one
    // row per vdd class, which parts a fast part at low VDD from a slow one at high VDD
    localparam logic [143:0] N_THRESHOLDS = {
        {8'd255, 8'd255, 8'd170, 8'd113, 8'd0, 8'd0},  // vdd high
        {8'd255, 8'd255, 8'd156, 8'd127, 8'd87, 8'd0},  // vdd nominal
        {8'd255, 8'd255, 8'd255, 8'd126, 8'd90, 8'd72}  // vdd low
    };

    // pcode follows count_p + SKEW_WEIGHT/16 (count_p - count_n), one row per vddio and vdd
    // class, because the pull-up's drive follows VDDIO and not VDD, and count_p alone is
    // pulled by the NMOS speed at sf and fs
    localparam int SKEW_WEIGHT = 16;
    localparam logic [431:0] P_THRESHOLDS = {
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd139, 8'd102},  // vddio high, vdd high
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd125, 8'd91},  // vddio high, vdd nominal
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd106, 8'd78},  // vddio high, vdd low
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd162, 8'd110},  // vddio nominal, vdd high
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd128, 8'd97},  // vddio nominal, vdd nominal
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd112, 8'd82},  // vddio nominal, vdd low
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd163, 8'd129},  // vddio low, vdd high
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd154, 8'd115},  // vddio low, vdd nominal
        {8'd255, 8'd255, 8'd255, 8'd255, 8'd135, 8'd101}  // vddio low, vdd low
    };


    typedef enum logic [2:0] {
        START,
        WINDOW,
        HOLD,
        SETTLE,
        DECIDE,
        FINISHED
    } phase_t;

    function automatic logic [2:0] code_from_count(input logic [7:0] count,
                                                   input logic [47:0] thresholds);
        logic [2:0] code;
        code = 3'd1;
        for (int i = 0; i < 6; i++)
            if (thresholds[8*i +: 8] > count)
                code = code + 3'd1;
        return code;
    endfunction

    function automatic logic [1:0] decode_class(input logic high, input logic low);
        case ({high, low})
            2'b00:   return CLASS_LOW;
            2'b11:   return CLASS_HIGH;
            default: return CLASS_NOMINAL;
        endcase
    endfunction

    // reset release
    logic [1:0] reset_sync;
    logic run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // sequence
    phase_t phase;
    logic [5:0] cycle;
    logic window;
    logic [1:0] vddio_class;
    logic [1:0] vdd_class;
    logic [7:0] count_n;
    logic [7:0] count_p;

    // pull-up speed from count_p, corrected by the p/n skew
    logic signed [13:0] skew_term;
    logic signed [13:0] corrected;
    logic [7:0] pull_up_metric;

    assign skew_term = ($signed({6'd0, count_p}) - $signed({6'd0, count_n})) * SKEW_WEIGHT;
    assign corrected = $signed({6'd0, count_p}) + (skew_term >>> 4);
    assign pull_up_metric = corrected < 0 ? 8'd0 : corrected > 255 ? 8'd255 : corrected[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= START;
            cycle <= '0;
            window <= 1'b0;
            vddio_class <= CLASS_NOMINAL;
            vdd_class <= CLASS_NOMINAL;
            string_enable <= 1'b1;
            ring_enable <= 1'b0;
            compare_clock <= 1'b0;
            compare_select <= 1'b0;
            ncode <= SAFE_CODE;
            pcode <= SAFE_CODE;
            output_enable <= 1'b0;
            done <= 1'b0;
        end else if (run) begin
            cycle <= cycle + 6'd1;
            compare_clock <= 1'b0;

            case (phase)
                START: begin
                    ring_enable <= 1'b1;
                    if (cycle == START_CYCLES) begin
                        phase <= WINDOW;
                        cycle <= '0;
                        window <= 1'b1;
                    end
                end

                WINDOW:
                    if (cycle == WINDOW_CYCLES - 1) begin
                        phase <= HOLD;
                        cycle <= '0;
                        window <= 1'b0;
                        compare_clock <= 1'b1;
                    end

                // the strobe ends before the select moves, so its reset kick and the switch
                // charge reach the taps on different edges
                HOLD: begin
                    if (cycle == 0)
                        vddio_class <= decode_class(above_high_boundary, above_low_boundary);
                    if (cycle == 1)
                        compare_select <= 1'b1;
                    if (cycle == HOLD_CYCLES - 1) begin
                        phase <= SETTLE;
                        cycle <= '0;
                        ring_enable <= 1'b0;
                    end
                end

                SETTLE:
                    if (cycle == SETTLE_CYCLES - 1) begin
                        phase <= DECIDE;
                        cycle <= '0;
                        compare_clock <= 1'b1;
                    end

                // the ring counters are static by now, so reading them across domains is safe
                DECIDE: begin
                    if (cycle == 0)
                        vdd_class <= decode_class(above_high_boundary, above_low_boundary);
                    if (cycle == 1) begin
                        phase <= FINISHED;
                        ncode <= code_from_count(count_n, N_THRESHOLDS[48*vdd_class +: 48]);
                        pcode <= code_from_count(pull_up_metric, P_THRESHOLDS[48*(3*vddio_class + vdd_class) +: 48]);
                        string_enable <= 1'b0;
                        compare_select <= 1'b0;
                        output_enable <= 1'b1;
                        done <= 1'b1;
                    end
                end

                default:
                    cycle <= cycle;
            endcase
        end
    end

    // ring counters
    ring_counter ring_n_counter (
        .ring(ring_n),
        .rst_n(rst_n),
        .window(window),
        .count(count_n)
    );

    ring_counter ring_p_counter (
        .ring(ring_p),
        .rst_n(rst_n),
        .window(window),
        .count(count_p)
    );

endmodule

// the asynchronous reset needs no synchroniser in the ring domain, because reset is held
// low far longer than a ring takes to stop (40 ms minimum), so no ring edge meets its release
module ring_counter (
    input  logic       ring,
    input  logic       rst_n,
    input  logic       window,
    output logic [7:0] count
);

    logic [1:0] window_sync;

    always_ff @(posedge ring or negedge rst_n)
        if (!rst_n)
            window_sync <= 2'b00;
        else
            window_sync <= {window_sync[0], window};

    always_ff @(posedge ring or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (window_sync[1] && count != 8'hff)
            count <= count + 8'd1;

endmodule
