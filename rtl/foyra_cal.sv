`timescale 1ns/1ps

module foyra_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       trial,
    output logic       done,
    output logic       zero,
    output logic       cmp_clk
);

    logic [1:0] en_sync;
    logic       run;
    logic [4:0] pointer;
    logic       rise;
    logic       fall;

    // en low clears the synchroniser at once, and it is released on clk
    always_ff @(posedge clk or negedge en)
        if (!en)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};

    assign run = en_sync[1];

    // the detector's offset is stored until the search starts
    assign zero = ~run;

    // successive approximation, one bit a rising edge after run is set
    // The trial bit is cleared where cmp is high and the next bit set. Each bit is one
    // and-or-invert, exact for a one-hot pointer, so that cmp, which arrives late in the low
    // phase, passes a single gate.
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code    <= 5'b10000;
            pointer <= 5'b10000;
            done    <= 1'b0;
        end else begin
            code    <= ~((pointer & {5{cmp}}) | ~(code | (pointer >> 1)));
            pointer <= pointer >> 1;
            done    <= done | pointer[0];
        end

    assign trial = ~done;

    // comparator clock, low while the comparator evaluates
    // It is made from two flip-flops, one on each clock edge, so that its falling edge
    // leaves the logic as late after the falling clock edge as the code does after the
    // rising one. The comparison window is then the whole high phase, not what the
    // code's clock-to-output delay leaves of it. It stays high, the reset state, until
    // the search starts and after it ends.
    always_ff @(posedge clk or negedge run)
        if (!run)
            rise <= 1'b1;
        else
            rise <= ~fall;

    always_ff @(negedge clk or negedge run)
        if (!run)
            fall <= 1'b0;
        else if (!done)
            fall <= rise;

    assign cmp_clk = rise ^ fall;

endmodule
