// Load step and trim code runs of the regulator model.
`timescale 1ns / 1ps

module ldo_model_tb;

    localparam real STEP = 10e-12;            // model time step, s
    localparam real STEP_NS = STEP * 1e9;
    localparam real EDGE = 5e-9;              // load edge, s

    logic clk;
    real vin;
    real vref;
    real iload;
    logic [4:0] code;
    real vout;
    real vgate;

    ldo_model #(
        .DT(STEP)
`ifdef MODEL_PARAMETERS
`include "model_parameters.svh"
`endif
    ) dut (
        .clk(clk),
        .vin(vin),
        .vref(vref),
        .iload(iload),
        .code(code),
        .vout(vout),
        .vgate(vgate)
    );

    initial clk = 1'b0;
    always #(STEP_NS / 2.0) clk = ~clk;

    // STIMULUS HELPERS
    task automatic hold(input real seconds, output real average, output real lowest, output real highest);
        int steps;
        real sum;
        steps = int'(seconds / STEP);
        sum = 0.0;
        lowest = vout;
        highest = vout;
        repeat (steps) begin
            @(posedge clk);
            #(STEP_NS / 4.0);
            sum += vout;
            if (vout < lowest) lowest = vout;
            if (vout > highest) highest = vout;
        end
        average = sum / real'(steps);
    endtask

    task automatic ramp(input real from, input real to);
        int steps;
        steps = int'(EDGE / STEP);
        for (int index = 1; index <= steps; index++) begin
            @(negedge clk);
            iload = from + (to - from) * real'(index) / real'(steps);
        end
    endtask

    // RUNS
    initial begin : run
        int value;
        int hold_ns;
        real load_from, load_to;
        real settle, average, lowest, highest, start;
        string mode;

        vin = 3.3;
        vref = 1.2;
        code = 5'd16;
        load_from = 100e-6;
        load_to = 10e-3;
        settle = 2e-6;
        hold_ns = 2000;
        mode = "step";
        if ($value$plusargs("vin_mv=%d", value)) vin = real'(value) * 1e-3;
        if ($value$plusargs("vref_uv=%d", value)) vref = real'(value) * 1e-6;
        if ($value$plusargs("code=%d", value)) code = value[4:0];
        if ($value$plusargs("load_from_ua=%d", value)) load_from = real'(value) * 1e-6;
        if ($value$plusargs("load_to_ua=%d", value)) load_to = real'(value) * 1e-6;
        if ($value$plusargs("settle_ns=%d", value)) settle = real'(value) * 1e-9;
        if ($value$plusargs("hold_ns=%d", value)) hold_ns = value;
        if (!$value$plusargs("mode=%s", mode)) mode = "step";
        iload = load_from;

        if (mode == "step") begin
            hold(settle - 100e-9, average, lowest, highest);
            hold(100e-9, start, lowest, highest);
            ramp(load_from, load_to);
            hold(1e-6, average, lowest, highest);
            $display("model_v_start = %.6f", start);
            $display("model_v_low = %.6f", lowest);
            $display("model_v_high = %.6f", highest);
            $display("model_v_end = %.6f", average);
            $display("model_undershoot_mv = %.3f", (start - lowest) * 1e3);
            $display("model_rise_mv = %.3f", (highest - start) * 1e3);
            $display("model_vgate = %.6f", vgate);
        end else if (mode == "code_step") begin
            // wait_ns is the time from the code change to the trim logic's decision.
            hold(settle, average, lowest, highest);
            if ($value$plusargs("code_to=%d", value)) code = value[4:0];
            if (!$value$plusargs("wait_ns=%d", value)) value = 750;
            hold(real'(value) * 1e-9, average, lowest, highest);
            $display("model_vout_wait = %.6f", vout);
            hold(real'(hold_ns) * 1e-9 - 100e-9, average, lowest, highest);
            hold(100e-9, average, lowest, highest);
            $display("model_vout_final = %.6f", average);
        end else if (mode == "codes") begin
            // Each code is held for hold_ns and its output is read over the last 100 ns.
            for (int tap = 0; tap < 32; tap++) begin
                code = tap[4:0];
                hold(real'(hold_ns) * 1e-9 - 100e-9, average, lowest, highest);
                hold(100e-9, average, lowest, highest);
                $display("model_vout_code%0d = %.6f", tap, average);
            end
        end else begin
            $display("model_error = unknown mode %s", mode);
        end
        $finish;
    end

endmodule
