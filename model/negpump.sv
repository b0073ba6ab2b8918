`timescale 1ns / 1ps

// defaults: typical corner, 50 uA
module negpump_model #(
    parameter real CLOCK_HZ        = 10.0e6,
    parameter real CLOCK_LOSS_S    = 1.3e-6,

    // pump core
    parameter real PUMP_GAIN       = 2.99,
    parameter real PUMP_RO_OHM     = 5.14e3,
    parameter real PUMP_RATIO      = 2.99,
    parameter real PUMP_OVERHEAD_A = 153.0e-6,
    parameter real PRECHARGE_F     = 180.0e-12,

    // VPUMP node
    parameter real RESERVOIR_F     = 204.0e-12,
    parameter real VPUMP_LOAD_A    = 1.5e-6,
    parameter real DISCHARGE_OHM   = 5.0e3,
    parameter real CLAMP_V         = 2.28,
    parameter real CLAMP_WIDTH_V   = 0.021,

    // output node
    parameter real OUTPUT_F        = 150.0e-12,
    parameter real RAIL_F          = 200.0e-12,
    parameter real HOLD_OHM        = 244.0,
    parameter real RELEASE_V       = 1.665,

    // pass device, I = beta (VSG - vt)^alpha in saturation
    parameter real PASS_BETA       = 1.97e-3,
    parameter real PASS_VT         = 0.794,
    parameter real PASS_ALPHA      = 2.41,
    parameter real PASS_HEADROOM_V = 1.545,
    parameter real PASS_VT_SHIFT   = 0.030,

    // error amplifier, gate voltages as drops below VDD
    parameter real AMP_GAIN        = 30.5e3,
    parameter real AMP_OFFSET_V    = 0.19e-3,
    parameter real AMP_REF_DROP_V  = 1.221,
    parameter real AMP_LOW_DROP_V  = 2.572,
    parameter real AMP_HIGH_DROP_V = 0.0,
    parameter real AMP_RELEASE_DROP_V = 0.538,
    parameter real AMP_POLE_HZ     = 2.99,
    parameter real AMP_ZERO_HZ     = 17.95e3,
    parameter real AMP_POLE2_HZ    = 10.0e6,

    // divider: J = J_ZERO_V + TAP_J VOUT, FB = J + TAP_FB (VOUT - J) behind a lag,
    // with a share of every output step passed at once by the feed-forward capacitor;
    // the soft start ramps the amplifier's reference SS from just below FB down to GND
    parameter real J_ZERO_V        = 1.1609,
    parameter real TAP_J           = 0.03257,
    parameter real TAP_FB          = 0.16667,
    parameter real SOFT_START_V_PER_S = 95.0e3,
    parameter real SOFT_START_KICK_V  = 0.11,
    parameter real FB_LAG_S        = 0.2e-6,
    parameter real FB_LEAD_SHARE   = 0.3
) (
    input  logic clk,
    input  logic en,
    input  real  vdd,
    input  real  iload,
    output real  vout,
    output real  vpump,
    output logic run
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = 0.5 / CLOCK_HZ;

    real    last_edge_s;
    logic   clock_seen;
    logic   go;
    real    j;
    real    fb;
    real    ss;
    real    vout_before;
    real    error;
    real    integral;
    real    drive;
    real    pg;
    real    ipass;
    real    isink;

    initial begin
        vout        = 0.0;
        vpump       = 0.0;
        run         = 1'b0;
        go          = 1'b0;
        clock_seen  = 1'b0;
        last_edge_s = 0.0;
        j           = J_ZERO_V;
        fb          = J_ZERO_V * (1.0 - TAP_FB);
        ss          = fb;
        vout_before = 0.0;
        integral    = 0.0;
        drive       = 0.0;
        pg          = 0.0;
        ipass       = 0.0;
        isink       = 0.0;
    end

    function automatic real limit(input real value, input real low, input real high);
        limit = value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real settle(input real rate);
        settle = 1.0 - $exp(-STEP_S * rate);
    endfunction

    // pass device with the clamp; its threshold falls as the drain voltage rises
    function automatic real pass_current(input real supply);
        real overdrive;
        real headroom;
        real saturated;
        headroom = vdd - supply;
        overdrive = vdd - pg - (PASS_VT - PASS_VT_SHIFT * (headroom - PASS_HEADROOM_V));
        if (overdrive <= 0.0 || headroom <= 0.0) begin
            pass_current = 0.0;
        end else begin
            saturated = PASS_BETA * $pow(overdrive, PASS_ALPHA);
            if (headroom < overdrive)
                saturated = saturated * (1.0 - $pow(1.0 - headroom / overdrive, 2.0));
            pass_current = saturated / (1.0 + $exp((supply - CLAMP_V) / CLAMP_WIDTH_V));
        end
    endfunction

    // output after one step at a given VPUMP, with the core sinking (VOUT + G VPUMP) / R_o
    function automatic real output_for(input real supply);
        real capacitance;
        capacitance = (OUTPUT_F + RAIL_F) / STEP_S;
        output_for = (capacitance * vout + iload - PUMP_GAIN * supply / PUMP_RO_OHM)
                     / (capacitance + 1.0 / PUMP_RO_OHM);
    endfunction

    // charge balance of VPUMP over one step: positive when SUPPLY is too high
    function automatic real vpump_balance(input real supply);
        real sink;
        if (go) begin
            sink = (output_for(supply) + PUMP_GAIN * supply) / PUMP_RO_OHM;
            vpump_balance = RESERVOIR_F * (supply - vpump) / STEP_S - pass_current(supply)
                            + PUMP_OVERHEAD_A + VPUMP_LOAD_A + PUMP_RATIO * sink;
        end else begin
            vpump_balance = (RESERVOIR_F + PRECHARGE_F) * (supply - vpump) / STEP_S
                            - pass_current(supply) + VPUMP_LOAD_A;
        end
    endfunction

    // clock watch
    always @(clk) begin
        last_edge_s = $realtime * 1.0e-9;
        clock_seen  = 1'b1;
    end

    always #(STEP_S * 1.0e9) step();

    task automatic step();
        real now_s;
        real ratio;
        real low;
        real high;
        real lower;
        real upper;
        real middle;

        now_s = $realtime * 1.0e-9;
        run = en && clock_seen && (now_s - last_edge_s < CLOCK_LOSS_S);

        // divider and soft start
        j = J_ZERO_V + TAP_J * vout;
        fb = fb + (j + TAP_FB * (vout - j) - fb) * settle(1.0 / FB_LAG_S)
             + FB_LEAD_SHARE * (vout - vout_before);
        vout_before = vout;
        if (!run)
            ss = fb - SOFT_START_KICK_V;
        else
            ss = ss > SOFT_START_V_PER_S * STEP_S ? ss - SOFT_START_V_PER_S * STEP_S : 0.0;

        // amplifier: gain, pole, zero and second pole about its offset, with the
        // integrator held inside the output range so that it never winds up
        error = AMP_OFFSET_V + ss - fb;
        ratio = AMP_POLE_HZ / AMP_ZERO_HZ;
        low   = (vdd - AMP_LOW_DROP_V) - (vdd - AMP_REF_DROP_V);
        high  = (vdd - AMP_HIGH_DROP_V) - (vdd - AMP_REF_DROP_V);
        if (run)
            integral = integral + (error - integral) * settle(2.0 * PI * AMP_POLE_HZ);
        integral = limit(integral, (low / AMP_GAIN - ratio * error) / (1.0 - ratio),
                         (high / AMP_GAIN - ratio * error) / (1.0 - ratio));
        drive = drive + (AMP_GAIN * (ratio * error + (1.0 - ratio) * integral) - drive)
                * settle(2.0 * PI * AMP_POLE2_HZ);
        drive = limit(drive, low, high);

        // with RUN low the gate is pulled to VDD; once released it starts from where
        // the amplifier's own output stage puts it
        if (!run) begin
            drive = AMP_REF_DROP_V - AMP_RELEASE_DROP_V;
            integral = (drive / AMP_GAIN - ratio * error) / (1.0 - ratio);
        end
        pg = run ? vdd - AMP_REF_DROP_V + drive : vdd;

        // pulldown release once VPUMP is up
        if (!run)
            go = 1'b0;
        else if (vpump >= RELEASE_V)
            go = 1'b1;

        // VPUMP by backward Euler, solved by bisection because the pass current and the
        // clamp change far faster with VPUMP than one step; VOUT follows linearly
        if (run) begin
            lower = 0.0;
            upper = vdd;
            repeat (48) begin
                middle = 0.5 * (lower + upper);
                if (vpump_balance(middle) > 0.0)
                    upper = middle;
                else
                    lower = middle;
            end
            vpump = 0.5 * (lower + upper);
        end else begin
            vpump = vpump * (1.0 - settle(1.0 / (DISCHARGE_OHM * RESERVOIR_F)));
        end
        ipass = pass_current(vpump);

        if (run && go) begin
            vout  = output_for(vpump);
            isink = (vout + PUMP_GAIN * vpump) / PUMP_RO_OHM;
        end else begin
            // core stopped, output held at GND by the pulldown
            isink = 0.0;
            vout = iload * HOLD_OHM
                   + (vout - iload * HOLD_OHM) * (1.0 - settle(1.0 / (HOLD_OHM * (OUTPUT_F + RAIL_F))));
        end
    endtask

endmodule
