`timescale 1ns / 1ps

module hazel_column_model #(
    // gain array, farads
    parameter real CS8 = 2.0e-12,
    parameter real CF8 = 250.0e-15,
    parameter real CS2 = 1.5e-12,
    parameter real CF2 = 750.0e-15,
    parameter real CSUM = 55.0e-15,
    parameter real QSUM = 0.0,

    // A1 with its amplify load
    parameter real W1 = 2.6e7,
    parameter real A1_LOW = 4000.0,
    parameter real A1_HIGH = 4000.0,
    parameter real V1_LOW = 0.4,
    parameter real V1_HIGH = 1.0,
    parameter real SR1 = 5.0e6,

    // A2 into the output load
    parameter real W2 = 1.5e8,
    parameter real A2_LOW = 1000.0,
    parameter real A2_HIGH = 1000.0,
    parameter real V2_LOW = 0.35,
    parameter real V2_HIGH = 2.85,
    parameter real SR2 = 1.0e7,

    // divider, 1 + alpha = RATIO0 + RATIO_STEP * code
    parameter real RATIO0 = 2.0,
    parameter real RATIO_STEP = 1.0,

    // ADC gate hold step against the held level, volts
    parameter real HOLD0 = 0.0,
    parameter real HOLD1 = 0.0,
    parameter real HOLD2 = 0.0,
    parameter real HOLD_LEVEL = 1.5,

    // OUT: the sampling capacitor and the rest of A2's load
    parameter real CADC = 1.0e-12,
    parameter real COUT = 0.7e-12,

    parameter real TSTEP = 1.0e-9
) (
    input  logic       mclk,
    input  logic       g8,
    input  logic [3:0] a,
    input  real        col,
    input  real        vob,
    output real        out,
    output real        sample,
    output logic       pin_error
);

    localparam real WINDOW_AFTER_RISE = 50e-9;
    localparam real WINDOW_BEFORE_FALL = 600e-9;

    real t_rise, t_fall, t_pins;
    logic range8;
    logic [3:0] code;
    logic corrupt;
    real v_reset, v_signal, baseline;
    real c_sample, c_feedback, noise_gain, ratio;

    initial begin
        out = 0.0;
        sample = 0.0;
        pin_error = 1'b0;
        corrupt = 1'b0;
        t_rise = 0.0;
        t_fall = 0.0;
        t_pins = -1.0;
        range8 = 1'b1;
        code = 4'd0;
    end

    function automatic real seconds();
        return $realtime * 1e-9;
    endfunction

    function automatic real between(real v, real v_low, real v_high, real y_low, real y_high);
        real share;
        share = (v - v_low) / (v_high - v_low);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return y_low + share * (y_high - y_low);
    endfunction

    function automatic real limit(real slope, real most);
        if (slope > most) return most;
        if (slope < -most) return -most;
        return slope;
    endfunction

    // A1 drives OUT1 from VOB - SUM, A2 drives OUT from OUT1 - X
    function automatic real out1_slope(real v1, real vo);
        real error;
        error = (c_sample / c_feedback * (v_reset - v_signal) - (vo - baseline)
                 - QSUM / c_feedback) / noise_gain;
        return limit(W1 * (error - (v1 - baseline) / between(v1, V1_LOW, V1_HIGH, A1_LOW, A1_HIGH)), SR1);
    endfunction

    function automatic real out_slope(real v1, real vo);
        real x;
        x = baseline + (vo - baseline) / ratio;
        return limit(W2 * ((v1 - x) - (vo - baseline) / between(vo, V2_LOW, V2_HIGH, A2_LOW, A2_HIGH)), SR2);
    endfunction

    function automatic real hold_step(real v);
        return HOLD0 + HOLD1 * (v - HOLD_LEVEL) + HOLD2 * (v - HOLD_LEVEL) ** 2;
    endfunction

    // pin window
    always @(g8 or a) begin
        t_pins = seconds();
        if (!mclk) corrupt = 1'b1;
    end

    // sample: SUM and X float, C_S holds the reset level
    always @(negedge mclk) begin
        t_fall = seconds();
        if (t_pins >= 0.0 && (t_fall - t_pins < WINDOW_BEFORE_FALL
                              || (t_pins >= t_rise && t_pins - t_rise < WINDOW_AFTER_RISE)))
            corrupt = 1'b1;
        range8 = g8;
        code = a;
        v_reset = col;
        baseline = vob;
        c_sample = range8 ? CS8 : CS2;
        c_feedback = range8 ? CF8 : CF2;
        noise_gain = (c_sample + c_feedback + CSUM) / c_feedback;
        ratio = RATIO0 + RATIO_STEP * code;
    end

    // amplify through P2, then hold on its falling edge
    always @(posedge mclk) begin : amplify
        real duration, t, dt, v1, vo;
        real k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;

        t_rise = seconds();
        if (t_fall > 0.0) begin
            duration = t_rise - t_fall;
            v_signal = col;
            v1 = baseline;
            vo = (COUT * baseline + CADC * sample) / (COUT + CADC);
            t = 0.0;
            while (t < duration) begin
                dt = (duration - t < TSTEP) ? duration - t : TSTEP;
                k1a = out1_slope(v1, vo);
                k1b = out_slope(v1, vo);
                k2a = out1_slope(v1 + 0.5 * dt * k1a, vo + 0.5 * dt * k1b);
                k2b = out_slope(v1 + 0.5 * dt * k1a, vo + 0.5 * dt * k1b);
                k3a = out1_slope(v1 + 0.5 * dt * k2a, vo + 0.5 * dt * k2b);
                k3b = out_slope(v1 + 0.5 * dt * k2a, vo + 0.5 * dt * k2b);
                k4a = out1_slope(v1 + dt * k3a, vo + dt * k3b);
                k4b = out_slope(v1 + dt * k3a, vo + dt * k3b);
                v1 = v1 + dt / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
                vo = vo + dt / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
                t = t + dt;
            end
            out = vo;
            sample = vo + hold_step(vo);
            pin_error = corrupt;
            corrupt = 1'b0;
        end
    end

endmodule
