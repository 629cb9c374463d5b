`timescale 1ns/1ps

module controller_cosim (
    input  logic [5:0]  in_bits,
    output logic [11:0] out_bits
);

    // d_cosim starts every output at 0, so the bits whose reset value is 1 are sent inverted
    // and the deck inverts them back with ~ on the port, which makes the operating point
    // equal the reset state
    localparam logic [11:0] RESET_VALUE = 12'b000_100_100_001;

    // the input bridges give x between their thresholds, and 0 to x to 1 would be two
    // rising edges, so each input holds its last known level
    logic [5:0] inputs;
    logic [11:0] outputs;

    always @(in_bits)
        for (int i = 0; i < 6; i++)
            if (in_bits[i] === 1'b0 || in_bits[i] === 1'b1)
                inputs[i] = in_bits[i];

    assign out_bits = outputs ^ RESET_VALUE;

    controller core (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .ring_n(inputs[2]),
        .ring_p(inputs[3]),
        .above_low_boundary(inputs[4]),
        .above_high_boundary(inputs[5]),
        .string_enable(outputs[0]),
        .ring_enable(outputs[1]),
        .compare_clock(outputs[2]),
        .ncode(outputs[5:3]),
        .pcode(outputs[8:6]),
        .output_enable(outputs[9]),
        .done(outputs[10]),
        .compare_select(outputs[11])
    );

endmodule
