`timescale 1ns / 1ps

module negpump_bench;

    localparam real PERIOD_NS = 100.0;

    logic   clk = 1'b0;
    logic   en = 1'b0;
    real    vdd;
    real    iload;
    real    vout;
    real    vpump;
    logic   run;

    string  record;
    string  trace;
    integer file;
    integer seed;
    real    stop_us;
    real    ramp_start_us;
    real    ramp_us;
    real    vdd_start;
    real    vdd_end;
    real    interval_us;

    negpump_model #(
`ifdef NEGPUMP_PARAMS
`include "negpump_params.svh"
`endif
    ) dut (
        .clk   (clk),
        .en    (en),
        .vdd   (vdd),
        .iload (iload),
        .vout  (vout),
        .vpump (vpump),
        .run   (run)
    );

    // 10 MHz clock from 20 ns, as in the transistor benches
    initial begin
        #20;
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // one trace row a step, sampled just before the model steps
    initial begin
        #49;
        forever begin
            $fdisplay(file, "%.4f %0d %.5f %.6f %.6f %0d %.5f %.6f", $realtime * 1e-3, en, vdd, vout, vpump, run,
                      dut.pg, dut.fb);
            #50;
        end
    end

    initial begin
        if (!$value$plusargs("record=%s", record)) record = "tran";
        if (!$value$plusargs("trace=%s", trace)) trace = "model_trace.txt";
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
        if (!$value$plusargs("iload=%f", iload)) iload = 50.0e-6;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        file = $fopen(trace, "w");
        if (file == 0) $fatal(1, "cannot write %s", trace);

        // the transistor transient: EN from 1 us to 21.5 us
        if (record == "tran") begin
            #1000 en = 1'b1;
            #20500 en = 1'b0;
            #1500;
        end

        // EN toggled at random intervals from a fixed seed
        else if (record == "entoggle") begin
            if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 2000.0;
            #1000;
            while ($realtime < stop_us * 1e3) begin
                en = ~en;
                if (en)
                    interval_us = 2.0 + ({$random(seed)} % 5800) / 100.0;
                else
                    interval_us = 1.0 + ({$random(seed)} % 2900) / 100.0;
                #(interval_us * 1e3);
            end
        end

        // supply ramped slowly with EN high
        else if (record == "vddramp") begin
            if (!$value$plusargs("vdd_end=%f", vdd_end)) vdd_end = 3.6;
            if (!$value$plusargs("ramp_start_us=%f", ramp_start_us)) ramp_start_us = 50.0;
            if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 1000.0;
            vdd_start = vdd;
            #1000 en = 1'b1;
            #((ramp_start_us - 1.0) * 1e3);
            for (int k = 1; k <= int'(ramp_us * 10.0); k++) begin
                #100 vdd = vdd_start + (vdd_end - vdd_start) * k / (ramp_us * 10.0);
            end
            #100000;
        end

        else $fatal(1, "unknown record %s", record);

        $fclose(file);
        $finish;
    end

endmodule
