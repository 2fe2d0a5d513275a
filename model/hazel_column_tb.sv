`timescale 1ns / 1ps

// Each stimulus line is one cycle: g8 code vob reset signal, with the column
// at its reset level while MCLK is high and at its signal level while it is
// low. Each result line is the cycle's held sample, OUT at the end of P2 and
// the pin error flag.
module hazel_column_tb;

    `include "model_params.svh"

    localparam real PERIOD = 3200.0;
    localparam real HIGH = 1645.0;
    localparam real PINS_AT = 100.0;
    localparam real SIGNAL_AT = 20.0;

    logic mclk = 1'b1;
    logic g8 = 1'b1;
    logic [3:0] a = 4'd0;
    real col = 0.0;
    real vob = 0.5;
    real out, sample;
    logic pin_error;

    hazel_column_model #(
        .CS8(CS8), .CF8(CF8), .CS2(CS2), .CF2(CF2), .CSUM(CSUM), .QSUM(QSUM),
        .W1(W1), .A1_LOW(A1_LOW), .A1_HIGH(A1_HIGH), .V1_LOW(V1_LOW), .V1_HIGH(V1_HIGH), .SR1(SR1),
        .W2(W2), .A2_LOW(A2_LOW), .A2_HIGH(A2_HIGH), .V2_LOW(V2_LOW), .V2_HIGH(V2_HIGH), .SR2(SR2),
        .RATIO0(RATIO0), .RATIO_STEP(RATIO_STEP),
        .HOLD0(HOLD0), .HOLD1(HOLD1), .HOLD2(HOLD2), .HOLD_LEVEL(HOLD_LEVEL),
        .CADC(CADC), .COUT(COUT), .TSTEP(TSTEP)
    ) dut (
        .mclk(mclk), .g8(g8), .a(a), .col(col), .vob(vob),
        .out(out), .sample(sample), .pin_error(pin_error)
    );

    string stimulus_path, result_path;
    int stimulus, result, fields, range8, code, cycles;
    real baseline, reset_level, signal_level;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("result=%s", result_path)) begin
            $display("error: give +stimulus=FILE and +result=FILE");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) begin
            $display("error: cannot read %s", stimulus_path);
            $fatal(1);
        end
        result = $fopen(result_path, "w");
        cycles = 0;

        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %d %f %f %f\n", range8, code, baseline, reset_level, signal_level);
            if (fields == 5) begin
                #(PINS_AT);
                g8 = range8[0];
                a = code[3:0];
                vob = baseline;
                col = reset_level;
                #(HIGH - PINS_AT) mclk = 1'b0;
                #(SIGNAL_AT) col = signal_level;
                #(PERIOD - HIGH - SIGNAL_AT) mclk = 1'b1;
                // yield once, so the model's hold edge runs before the sample is read
                #0;
                $fdisplay(result, "%.9e %.9e %0d", sample, out, pin_error);
                cycles++;
            end else if (fields != -1) begin
                $display("error: stimulus line %0d has %0d fields", cycles + 1, fields);
                $fatal(1);
            end
        end

        $fclose(stimulus);
        $fclose(result);
        if (cycles == 0) begin
            $display("error: no cycles in %s", stimulus_path);
            $fatal(1);
        end
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
