// Co-simulation shell of the sequencer
`timescale 1ns / 1ps

module azctl_cosim (
    input  logic [2:0] in_bits,
    output logic [9:0] out_bits
);

    logic [5:0] trim;
    logic       sense;
    logic       hold;
    logic       strobe;
    logic       ready;

    // The simulator lists vector bits from the most significant one
    azctl core (
        .clk   (in_bits[2]),
        .en    (in_bits[1]),
        .cmp   (in_bits[0]),
        .trim  (trim),
        .sense (sense),
        .hold  (hold),
        .strobe(strobe),
        .ready (ready)
    );

    assign out_bits = {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], sense, hold, strobe, ready};

endmodule
