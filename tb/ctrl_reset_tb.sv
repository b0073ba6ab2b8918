`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD_NS = 100.0;

    logic clk     = 1'b0;
    logic rst_n;
    logic request;
    logic en;
    logic ready;

    int unknown_outputs = 0;
    int failures        = 0;
    int samples         = 0;
    bit armed           = 1'b0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    negpump_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .request (request),
        .en      (en),
        .ready   (ready)
    );

    task automatic sample(input string where);
        samples++;
        if ((^{en, ready}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("%0.1f ns: EN %b READY %b unknown, %s", $realtime, en, ready, where);
        end
    endtask

    // every output is sampled on both clock phases once reset has been applied
    always @(clk) begin
        #1.0;
        if (armed) sample(clk ? "after a rising edge" : "after a falling edge");
    end

    always @(request or rst_n) begin
        #0.5;
        if (armed) sample("after an input change");
    end

    task automatic expect_cleared(input string where);
        if (en !== 1'b0 || ready !== 1'b0) begin
            failures++;
            $display("%0.1f ns: EN %b READY %b, not cleared %s", $realtime, en, ready, where);
        end
    endtask

    initial begin
        int seed;
        seed = 7;

        // power-up with both inputs unknown, then reset with the request still unknown
        rst_n   = 1'bx;
        request = 1'bx;
        repeat (2) @(posedge clk);
        #17.0;
        rst_n = 1'b0;
        armed = 1'b1;
        #1.0;
        expect_cleared("by reset with an unknown request");
        repeat (2) @(posedge clk);
        #9.0;
        request = 1'b0;
        repeat (2) @(posedge clk);
        #41.0;
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        expect_cleared("after reset with no request");

        // random requests at random phases
        repeat (400) begin
            #(($random(seed) & 'h1ff) + 1);
            request = $random(seed) & 1;
        end

        // reset applied in the middle of a count and while READY
        request = 1'b1;
        repeat (100) @(posedge clk);
        #23.0;
        rst_n = 1'b0;
        #1.0;
        expect_cleared("by reset during the count");
        repeat (3) @(posedge clk);
        #61.0;
        rst_n = 1'b1;
        repeat (300) @(posedge clk);
        if (ready !== 1'b1) begin
            failures++;
            $display("%0.1f ns: READY did not return after reset", $realtime);
        end
        #12.0;
        rst_n = 1'b0;
        #1.0;
        expect_cleared("by reset while READY");
        repeat (3) @(posedge clk);

        // reset released with the request high, on either side of a clock edge
        #49.0;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #99.0;
        rst_n = 1'b0;
        #2.0;
        rst_n = 1'b1;
        repeat (300) @(posedge clk);
        request = 1'b0;
        repeat (5) @(posedge clk);

        $display("ctrl_reset_tb end unknown_outputs = %0d failures = %0d samples = %0d",
                 unknown_outputs, failures, samples);
        $finish;
    end

endmodule
