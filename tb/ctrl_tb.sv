`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD_NS     = 100.0;
    localparam int  FOLLOW_CLOCKS = 3;
    localparam real VOUT_TARGET   = -5.0;
    localparam real VOUT_BAND     = 0.150;

    // 256 clocks of EN before READY, beyond the 200 clocks (20 us) that the
    // start-up may take
    localparam int  SETTLE_CLOCKS = 256;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic request = 1'b0;
    logic en;
    logic ready;
    logic run;
    real  vdd     = 3.3;
    real  iload   = 50e-6;
    real  vout;
    real  vpump;

    int      failures      = 0;
    int      quiet_edges   = 0;
    int      en_clocks     = 0;
    int      ready_rises   = 0;
    int      band_clocks   = -1;
    real     worst_error   = 0.0;
    realtime request_fall  = 0.0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    negpump_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .request (request),
        .en      (en),
        .ready   (ready)
    );

    // Divider at its nominal ratios from the 1.2 V reference (1, 5 and 25
    // units), so that the model regulates at -5.0 V without a characterisation
    // run.
    negpump_model #(
        .J_ZERO_V (1.2 * 30.0 / 31.0),
        .TAP_J    (1.0 / 31.0),
        .TAP_FB   (5.0 / 30.0)
    ) pump (
        .clk   (clk),
        .en    (en),
        .vdd   (vdd),
        .iload (iload),
        .vout  (vout),
        .vpump (vpump),
        .run   (run)
    );

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("%0.1f ns: FAIL %s", $realtime, message);
    endtask

    // observed timing
    always @(request or rst_n) quiet_edges = 0;

    always @(negedge request) request_fall = $realtime;

    always @(posedge clk) begin
        quiet_edges++;
        en_clocks = (en === 1'b1) ? en_clocks + 1 : 0;

        if (en_clocks == 0 || vout > VOUT_TARGET + VOUT_BAND || vout < VOUT_TARGET - VOUT_BAND)
            band_clocks = -1;
        else if (band_clocks < 0)
            band_clocks = en_clocks;
    end

    always @(posedge ready) begin
        ready_rises++;
        $display("%0.1f ns: READY after %0d clocks of EN, VOUT %0.4f V (in band since clock %0d), VDD %0.2f V, load %0.0f uA",
                 $realtime, en_clocks, vout, band_clocks, vdd, iload * 1e6);
    end

    // checks, sampled between clock edges
    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            if (en !== 1'b0 || ready !== 1'b0) fail("EN or READY not low in reset");
        end else begin
            if ((^{en, ready}) === 1'bx)
                fail("EN or READY unknown");

            if (en === 1'b1 && quiet_edges < 2)
                fail($sformatf("EN %0d clocks after the request, too soon for two synchroniser stages", quiet_edges));

            if (quiet_edges >= FOLLOW_CLOCKS && en !== request)
                fail($sformatf("EN %b behind a request of %b for %0d clocks", en, request, quiet_edges));

            if (ready === 1'b1 && en_clocks < SETTLE_CLOCKS)
                fail($sformatf("READY after only %0d clocks of EN", en_clocks));

            if (ready === 1'b1 && request !== 1'b1 && $realtime - request_fall > PERIOD_NS)
                fail("READY high more than one clock after the request fell");

            if (ready !== 1'b1 && request === 1'b1 && en_clocks > SETTLE_CLOCKS + 2)
                fail($sformatf("READY still low after %0d clocks of EN", en_clocks));

            if (ready === 1'b1) begin
                if (vout - VOUT_TARGET > worst_error)  worst_error = vout - VOUT_TARGET;
                if (VOUT_TARGET - vout > worst_error)  worst_error = VOUT_TARGET - vout;
                if (vout > VOUT_TARGET + VOUT_BAND || vout < VOUT_TARGET - VOUT_BAND)
                    fail($sformatf("READY with VOUT at %0.4f V", vout));
            end
        end
    end

    // READY must be gone one clock after the request falls, even between samples
    always @(negedge request) begin
        fork
            begin
                #(PERIOD_NS);
                if (request === 1'b0 && ready !== 1'b0)
                    fail("READY not low one clock after the request fell");
            end
        join_none
    end

    // stimulus
    task automatic operating_point(input real supply, input real load);
        vdd   = supply;
        iload = load;
    endtask

    task automatic raise_request(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        request = 1'b1;
    endtask

    task automatic drop_request(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        request = 1'b0;
    endtask

    task automatic await_ready();
        int clocks;
        clocks = 0;
        while (ready !== 1'b1 && clocks < SETTLE_CLOCKS + 10) begin
            @(posedge clk);
            clocks++;
        end
        if (ready !== 1'b1) fail("READY never rose");
    endtask

    task automatic full_cycle(input real supply, input real load, input real offset_ns);
        int rises;
        operating_point(supply, load);
        rises = ready_rises;
        raise_request(offset_ns);
        await_ready();
        repeat (50) @(posedge clk);
        drop_request(offset_ns + 11.0);
        repeat (60) @(posedge clk);
        if (ready_rises != rises + 1) fail("READY did not rise exactly once");
    endtask

    initial begin
        int rises;

        // reset
        repeat (3) @(posedge clk);
        #13.0;
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // start, regulate and stop across supply and load
        full_cycle(3.3, 50e-6, 37.0);
        full_cycle(2.5, 50e-6, 3.0);
        full_cycle(3.6, 50e-6, 91.0);
        full_cycle(3.3, 0.0, 62.0);

        // request withdrawn during start-up
        operating_point(3.3, 50e-6);
        rises = ready_rises;
        raise_request(21.0);
        repeat (150) @(posedge clk);
        drop_request(44.0);
        repeat (60) @(posedge clk);
        if (ready_rises != rises) fail("READY rose for a request withdrawn during start-up");

        // sub-clock request pulse from idle
        rises = ready_rises;
        raise_request(40.0);
        #30.0;
        request = 1'b0;
        repeat (SETTLE_CLOCKS + 20) @(posedge clk);
        if (ready_rises != rises) fail("READY rose for a 30 ns request");

        // sub-clock dropout while READY, which must restart the count
        raise_request(55.0);
        await_ready();
        repeat (20) @(posedge clk);
        #70.0;
        request = 1'b0;
        #20.0;
        request = 1'b1;
        #1.0;
        if (ready !== 1'b0) fail("READY survived a 20 ns dropout of the request");
        await_ready();
        repeat (20) @(posedge clk);

        // reset while READY, released with the request still high
        #33.0;
        rst_n = 1'b0;
        #1.0;
        if (en !== 1'b0 || ready !== 1'b0) fail("EN or READY not cleared by reset");
        repeat (4) @(posedge clk);
        #27.0;
        rst_n = 1'b1;
        await_ready();
        repeat (20) @(posedge clk);
        drop_request(5.0);
        repeat (60) @(posedge clk);

        $display("worst VOUT error with READY high %0.1f mV, %0d READY rises", worst_error * 1e3, ready_rises);
        $display("ctrl_tb end failures = %0d", failures);
        $finish;
    end

endmodule
