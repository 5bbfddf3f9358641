`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 4.0;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp;
    logic [4:0] code;
    logic       trial;
    logic       done;
    logic       zero;
    logic       cmp_clk;

    bit  watching = 1'b0;
    int  samples = 0;
    int  unknown = 0;
    int  failures = 0;
    int  seed = 7;

    foyra_cal dut (.clk(clk), .en(en), .cmp(cmp), .code(code), .trial(trial), .done(done),
                   .zero(zero), .cmp_clk(cmp_clk));

    always #(PERIOD / 2) clk = ~clk;

    // comparator stand-in: random decisions while enabled, unknown while idle
    always @(negedge clk)
        cmp <= #0.5 (en === 1'b1) ? 1'($urandom(seed) & 1) : 1'bx;

    task automatic sample(input string where);
        samples++;
        // icarus reports $isunknown of a concatenation as always true, so a
        // reduction xor is used; it is x when any bit is x or z
        if ((^{code, trial, done, zero, cmp_clk}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN %s at %0.3f ns (code %b, trial %b, done %b, zero %b, cmp_clk %b)",
                     where, $realtime, code, trial, done, zero, cmp_clk);
        end
    endtask

    task automatic expect_idle(input string where);
        if (code !== 5'b10000 || trial !== 1'b1 || done !== 1'b0 || zero !== 1'b1
            || cmp_clk !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0.3f ns (code %b, trial %b, done %b, zero %b, cmp_clk %b)",
                     where, $realtime, code, trial, done, zero, cmp_clk);
        end
    endtask

    always #0.25 if (watching) sample("sample");

    always @(code or trial or done or zero or cmp_clk) if (watching) sample("change");

    task automatic drop(input real offset);
        @(posedge clk);
        #(offset);
        en = 1'b0;
        #0.05;
        sample("after en low");
        expect_idle("not idle after en low");
    endtask

    task automatic raise(input real offset, input int cycles);
        @(posedge clk);
        #(offset);
        en = 1'b1;
        repeat (cycles) @(posedge clk);
    endtask

    initial begin
        // power-up with en held low and no edge on it
        en = 1'b0;
        @(posedge clk);
        #0.05;
        watching = 1'b1;
        expect_idle("not idle at power-up");
        repeat (3) @(posedge clk);

        // full search, then re-enable
        raise(0.1, 10);
        drop(1.0);
        repeat (2) @(posedge clk);
        raise(3.9, 10);

        // en dropped mid-search at several phases
        for (int k = 0; k < 6; k++) begin
            drop(0.3 + 0.6 * k);
            repeat (k % 3) @(posedge clk);
            raise(0.2 + 0.7 * k, 2 + k);
        end

        // en pulses shorter than a clock period
        drop(0.5);
        #1.0 en = 1'b1;
        #1.0 en = 1'b0;
        #0.05 expect_idle("not idle after a short en pulse");
        raise(0.0, 12);
        drop(0.0);
        repeat (3) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
