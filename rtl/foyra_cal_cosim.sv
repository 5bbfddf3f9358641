`timescale 1ns/1ps

// ngspice's Icarus shim orders ports by vector, so every input shares one
// vector and every output another
module foyra_cal_cosim (
    input  logic [2:0] in,
    output logic [8:0] out
);

    foyra_cal cal (
        .clk    (in[0]),
        .en     (in[1]),
        .cmp    (in[2]),
        .code   (out[4:0]),
        .trial  (out[5]),
        .done   (out[6]),
        .zero   (out[7]),
        .cmp_clk(out[8])
    );

endmodule
