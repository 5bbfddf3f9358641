`timescale 1ns/1ps

module foyra_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       trial,
    output logic       done
);

    logic [1:0] en_sync;
    logic       run;
    logic [4:0] pointer;

    // en low clears the synchroniser at once, and it is released on clk
    always_ff @(posedge clk or negedge en)
        if (!en)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};

    assign run = en_sync[1];

    // successive approximation, one bit a rising edge after run is set
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code    <= 5'b10000;
            pointer <= 5'b10000;
            done    <= 1'b0;
        end else begin
            code    <= (code & ~(pointer & {5{cmp}})) | (pointer >> 1);
            pointer <= pointer >> 1;
            done    <= done | pointer[0];
        end

    assign trial = ~done;

endmodule
