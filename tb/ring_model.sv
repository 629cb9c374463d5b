`timescale 1fs/1fs

module ring_model (
    input  logic   enable,
    input  int     count,
    input  longint phase,
    output logic   ring
);

    initial ring = 1'b0;

    // rising edge k lies 2 floor(k 5e8 / count) + 1 fs after the start, so every 1 us holds
    // exactly count rising edges, and an odd time never meets a bench clock edge
    always @(posedge enable) begin : oscillate
        longint start;
        longint rise;
        longint cycle;

        start = $time + 2 * (phase / 2);
        cycle = 0;
        rise = start + 1;
        if (count > 0) begin
            #(rise - $time);
            while (enable === 1'b1) begin
                ring = 1'b1;
                #(2 * (250_000_000 / count));
                ring = 1'b0;
                cycle = cycle + 1;
                rise = start + 2 * ((cycle * 500_000_000) / count) + 1;
                #(rise - $time);
            end
        end
    end

endmodule
