`timescale 1ns/1ps

module tb_foyra_cal;

    localparam real PERIOD = 4.0;
    localparam real DECISION = 0.5;
    localparam int  EDGES_TO_DONE = 7;
    localparam real DONE_LIMIT = 28.5;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       trial;
    logic       done;
    logic       zero;
    logic       cmp_clk;

    real balance = 0.0;
    real fractions[3] = '{0.1, 0.5, 0.9};
    int  checks = 0;
    int  failures = 0;
    int  edges = 0;
    int  evaluations = 0;

    foyra_cal dut (.clk(clk), .en(en), .cmp(cmp), .code(code), .trial(trial), .done(done),
                   .zero(zero), .cmp_clk(cmp_clk));

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edges++;

    // loop model: the trim position in LSB, with the half cell on the lag
    // side while trial is high; the comparator evaluates while cmp_clk is low
    function automatic real position(input logic [4:0] value, input logic high);
        return value + (high ? 0.0 : 0.5);
    endfunction

    always @(negedge cmp_clk) begin
        evaluations++;
        cmp <= #(DECISION) (position(code, trial) > balance);
    end

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s at %0.3f ns (balance %0.2f, code %0d, trial %b, done %b)",
                     what, $realtime, balance, code, trial, done);
        end
    endtask

    function automatic int expected_code(input real point);
        if (point < 0.0)
            return 0;
        if (point >= 31.0)
            return 31;
        return $floor(point);
    endfunction

    task automatic check_idle(input string what);
        check(code === 5'b10000 && trial === 1'b1 && done === 1'b0 && zero === 1'b1
              && cmp_clk === 1'b1, what);
    endtask

    // the comparator stays in reset while the offset is stored
    // Both outputs leave the same asynchronous reset, so the check waits out the delta
    // cycles between them.
    always @(zero or cmp_clk)
        #0.001 if (zero === 1'b1 && cmp_clk !== 1'b1)
            check(1'b0, "comparator clock not held in reset while zero is high");


    // en released at offset ns after a rising clk edge
    task automatic search(input real point, input real offset);
        real start;
        int  first_edge;
        int  want;

        balance = point;
        want = expected_code(point);
        en = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        check_idle("idle while en low");

        @(posedge clk);
        #(offset);
        en = 1'b1;
        start = $realtime;
        first_edge = edges;
        evaluations = 0;

        while (edges - first_edge < EDGES_TO_DONE - 1) begin
            @(posedge clk);
            #0.1;
            check(done === 1'b0 && trial === 1'b1, "done or trial early");
            check(zero === (edges - first_edge < 2), "zero not low from the search start");
            check(cmp_clk === 1'b1, "comparator clock low while clk is high");
            @(negedge clk);
            #0.1;
            check(cmp_clk === (edges - first_edge < 2), "comparator clock wrong while clk is low");
        end

        @(posedge clk);
        #0.1;
        check(done === 1'b1, "done not at the seventh edge");
        check(evaluations == 5, $sformatf("%0d comparisons, expected 5", evaluations));
        check(trial === 1'b0, "trial not low with done");
        check($realtime - 0.1 - start <= DONE_LIMIT, "done late");
        check(code === want, $sformatf("final code, expected %0d", want));
        if (point > 0.0 && point < 31.5)
            check(position(code, trial) - point <= 0.5 && point - position(code, trial) <= 0.5,
                  "final position more than half an LSB off");

        repeat (4) begin
            @(posedge clk);
            #0.1;
            check(code === want && done === 1'b1 && trial === 1'b0, "code not held");
        end
        check(evaluations == 5, "comparator clocked after done");
    endtask

    // en dropped mid-search, then a fresh search
    task automatic interrupted(input real point);
        balance = point;
        en = 1'b1;
        repeat (4) @(posedge clk);
        #1.3;
        en = 1'b0;
        #0.1;
        check_idle("outputs not reset at once by en low");
        search(point, 0.1);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #0.1;
        check_idle("idle after power-up");

        for (int n = 0; n < 32; n++)
            foreach (fractions[k])
                search(n + fractions[k], 0.1);

        foreach (fractions[k]) begin
            search(9 + fractions[k], 1.9);
            search(22 + fractions[k], 3.95);
        end

        search(-3.0, 0.1);
        search(40.0, 0.1);
        interrupted(12.5);
        interrupted(3.1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
