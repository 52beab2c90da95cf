// Real-number model of the regulator on the charge balance of its gate, Miller capacitor and output.
`timescale 1ns / 1ps

module ldo_model #(
    parameter real DT = 10e-12,                // integration step, s

    // NODES
    parameter real C_GS = 1.866e-12,           // gate to ground, F (model_nodes)
    parameter real C_GD = 518.5e-15,           // gate straight to output, F (model_nodes)
    parameter real C_C = 8.492e-12,            // Miller capacitor, cc_top to output, F (model_nodes)
    parameter real R_Z = 598.4,                // zero resistor, gate to cc_top, ohm (model_nodes)
    parameter real C_OUT = 2.655e-12,          // output pin to ground besides the load, F (model_nodes)
    parameter real C_L = 200e-12,              // load capacitor, F (bench load)
    parameter real R_WIRE = 0.5,               // wire from the pin to the load, ohm (bench load)

    // PASS DEVICE
    parameter real PASS_IS = 861.1e-6,         // specific current, A (model_pass)
    parameter real PASS_VT = 0.9371,           // V_SG at the knee, V (model_pass)
    parameter real PASS_SLOPE = 0.08493,       // 2 n kT/q, V (model_pass)
    parameter real PASS_LAMBDA = 0.3225,       // relative current per volt of V_SD, 1/V (model_pass)
    parameter real PASS_VSD = 1.5,             // V_SD of the fitted sweep, V (model_pass)

    // ERROR AMPLIFIER
    parameter real AMP_TAIL = 4.831e-6,        // tail current at rest, A (model_amp)
    parameter real AMP_VLIN = 0.07896,         // tail current over gm at rest, V (model_amp)
    parameter real AMP_VLIN_POWER = 0.191,     // growth of AMP_VLIN with the boosted tail (model_amp)
    parameter real AMP_OFFSET = 599.8e-6,      // fb - vref at zero gate current, V (model_amp)
    parameter real AMP_GOUT = 91.79e-9,        // output conductance, S (model_amp)
    parameter real AMP_VG = 2.439,             // gate voltage of AMP_OFFSET, V (model_amp)

    // DIVIDER
    parameter real DIV_RATIO_0 = 0.7018,       // fb / vout at code 0 (model_divider)
    parameter real DIV_RATIO_STEP = 2.156e-3,  // ratio lost per code (model_divider)
    parameter real DIV_RES = 1.047e6,          // string resistance, ohm (model_divider)
    parameter real DIV_CAP_RATIO = 0.6451,     // fb per volt of a fast vout move, at once (model_nodes)
    parameter real DIV_CAP_FAST = -0.1311,     // part of it that settles fast, negative for the dip (model_nodes)
    parameter real DIV_CAP_FAST_TAU = 7.308e-9, // its settling, s (model_nodes)
    parameter real DIV_TAU = 286.6e-9,         // settling of the rest to the resistive ratio, s (model_nodes)
    parameter real DIV_CODE_SHARE = 0.1055,    // share of a code step seen at fb at once (model_divider)
    parameter real DIV_CODE_FAST = 0.2816,     // share of a code step that settles fast (model_divider)
    parameter real DIV_CODE_FAST_TAU = 68.02e-9, // its settling, s (model_divider)
    parameter real DIV_CODE_SLOW_TAU = 486.1e-9, // settling of the rest of a code step, s (model_divider)

    // DISCHARGE SENSOR LEVEL STAGE, ERRORS AT FB
    parameter real DIS_DELAY = 9e-9,           // delay, s (model_discharge)
    parameter real DIS_LAG = 6.559e-9,         // lag after the delay, s (model_discharge)
    parameter real DIS_PD_REST = 7.434e-9,     // MN_PD current at rest, A (model_discharge)
    parameter real DIS_SRC_REST = 143.9e-9,    // MP_SRC current at rest, A (model_discharge)
    parameter real DIS_PD_DZ = 0.01869,        // MN_PD dead zone, V (model_discharge)
    parameter real DIS_PD_G = 7.105e-3,        // MN_PD gain, S (model_discharge)
    parameter real DIS_PD_KNEE = 100e-6,       // MN_PD knee width, V (model_discharge)
    parameter real DIS_PD_LIMIT = 653.2e-6,    // MN_PD limit, A (model_discharge)
    parameter real DIS_SRC_DZ = 0.01232,       // MP_SRC dead zone, V (model_discharge)
    parameter real DIS_SRC_G = 5.743e-3,       // MP_SRC gain, S (model_discharge)
    parameter real DIS_SRC_KNEE = 349.3e-6,    // MP_SRC knee width, V (model_discharge)
    parameter real DIS_SRC_LIMIT = 1.01e-3,    // MP_SRC limit, A (model_discharge)
    parameter real DIS_BOOST_DZ = 0.03923,     // amplifier boost dead zone, V (model_discharge)
    parameter real DIS_BOOST_G = 121.2e-6,     // amplifier boost gain, S (model_discharge)
    parameter real DIS_BOOST_KNEE = 0.01893,   // amplifier boost knee width, V (model_discharge)
    parameter real DIS_BOOST_LIMIT = 18.77e-6, // amplifier boost limit, A (model_discharge)

    // DISCHARGE SENSOR SLOPE STAGE, OUTPUT FALL AT VOUT
    parameter real DIS_SLOPE_KEEP = 0.5864,    // share of the fall that recovers slowly (model_discharge)
    parameter real DIS_SLOPE_FAST = 20.55e-9,  // fast recovery, s (model_discharge)
    parameter real DIS_SLOPE_HOLD = 267.7e-9,  // slow recovery, s (model_discharge)
    parameter real DIS_SLOPE_TH = 0.01314,     // threshold, V (model_discharge)
    parameter real DIS_SLOPE_KNEE = 0.1279,    // parabola from the threshold to the line, V (model_discharge)
    parameter real DIS_SLOPE_G = 0.01309,      // gain onto the gate, S (model_discharge)
    parameter real DIS_SLOPE_LAG = 617.4e-12,  // lag, s (model_discharge)
    parameter real DIS_SLOPE_DELAY = 1.324e-9, // delay ahead of the lag, s (model_discharge)
    parameter real DIS_GATE_LIMIT = 0.01203,   // MN_PD limit, A (model_pass_comp)

    // CHARGE SENSOR LEVEL STAGE, ERRORS AT FB
    parameter real CHG_DELAY = 15.5e-9,        // delay, s (model_charge)
    parameter real CHG_LAG = 9.828e-9,         // lag after the delay, s (model_charge)
    parameter real CHG_CH_REST = 80.56e-9,     // MP_CH current at rest, A (model_charge)
    parameter real CHG_SK_REST = 427.1e-12,    // MN_SK current at rest, A (model_charge)
    parameter real CHG_CH_DZ = 0.03695,        // MP_CH dead zone, V (model_charge)
    parameter real CHG_CH_G = 87.44e-9,        // MP_CH gain, S (model_charge)
    parameter real CHG_CH_KNEE = 0.01859,      // MP_CH knee width, V (model_charge)
    parameter real CHG_CH_LIMIT = 13.79e-9,    // MP_CH limit, A (model_charge)
    parameter real CHG_SK_DZ = 0.02757,        // MN_SK dead zone, V (model_charge)
    parameter real CHG_SK_G = 4.294e-3,        // MN_SK gain, S (model_charge)
    parameter real CHG_SK_KNEE = 0.01239,      // MN_SK knee width, V (model_charge)
    parameter real CHG_SK_LIMIT = 699.1e-6,    // MN_SK limit, A (model_charge)
    parameter real CHG_BOOST_DZ = 0.03648,     // amplifier boost dead zone, V (model_charge)
    parameter real CHG_BOOST_G = 109.3e-6,     // amplifier boost gain, S (model_charge)
    parameter real CHG_BOOST_KNEE = 0.01619,   // amplifier boost knee width, V (model_charge)
    parameter real CHG_BOOST_LIMIT = 16.94e-6, // amplifier boost limit, A (model_charge)

    // CHARGE SENSOR SLOPE STAGE, OUTPUT RISE AT VOUT
    parameter real CHG_SLOPE_KEEP = 0.06552,   // share of the rise that recovers slowly (model_charge)
    parameter real CHG_SLOPE_FAST = 22.72e-9,  // fast recovery, s (model_charge)
    parameter real CHG_SLOPE_HOLD = 165.3e-9,  // slow recovery, s (model_charge)
    parameter real CHG_SLOPE_TH = 2.091e-3,    // threshold, V (model_charge)
    parameter real CHG_SLOPE_KNEE = 0.09019,   // parabola from the threshold to the line, V (model_charge)
    parameter real CHG_SLOPE_G = 0.02973,      // gain onto the gate, S (model_charge)
    parameter real CHG_SLOPE_LAG = 1.019e-9,   // lag, s (model_charge)
    parameter real CHG_SLOPE_DELAY = 1.945e-9, // delay ahead of the lag, s (model_charge)
    parameter real CHG_GATE_LIMIT = 4.056e-3,  // MP_CH limit, A (model_pass_comp)
    parameter real CHG_CLAMP_VSG = 0.9227,     // V_SG at which the MP_CH clamp closes, V (model_pass_comp)
    parameter real CHG_CLAMP_SOFT = 1.101      // V_SG over which the clamp opens, V (model_pass_comp)
) (
    input  logic       clk,    // one integration step of DT on each rising edge
    input  real        vin,    // input supply, V
    input  real        vref,   // reference at the amplifier input, V
    input  real        iload,  // load current, A
    input  logic [4:0] code,   // divider tap code
    output real        vout,   // V at the load
    output real        vgate   // pass gate, V
);

    localparam int HISTORY = 4096;         // longest level stage delay, in steps

    // STATE
    real v_load;
    real v_gate;
    real v_top;                            // cc_top, between R_Z and C_C, V
    real v_move_fast, v_move_slow;         // parts of the pin's move that have not reached fb yet, V
    real v_code_fast, v_code_slow;         // and of a code step
    logic [4:0] v_code;
    real v_pin_last;
    real dv_load;                          // slope of the load voltage over the last step, V/s
    real dis_history [HISTORY];            // past errors at fb, V
    real chg_history [HISTORY];
    real dis_target_history [HISTORY];    // past slope stage targets, A
    real chg_target_history [HISTORY];
    int unsigned now;
    real dis_level, chg_level;             // level stages, delayed and lagged error at fb, V
    real dis_fast, dis_hold;               // slope stages, recovering output move, V
    real chg_fast, chg_hold;
    real dis_slope, chg_slope;             // slope stage currents, A
    bit started;

    // BLOCK LAWS
    function automatic real soft_plus(input real x);
        if (x > 40.0) return x;
        if (x < -40.0) return $exp(x);
        return $ln(1.0 + $exp(x));
    endfunction

    function automatic real channel(input real vsd);
        real gain;
        gain = 1.0 + PASS_LAMBDA * (vsd - PASS_VSD);
        return gain < 0.1 ? 0.1 : gain;
    endfunction

    function automatic real pass_current(input real vsg, input real vsd);
        real root;
        root = soft_plus((vsg - PASS_VT) / PASS_SLOPE);
        return PASS_IS * root * root * channel(vsd);
    endfunction

    function automatic real pass_vsg(input real current, input real vsd);
        real root;
        root = $sqrt((current > 1e-12 ? current : 1e-12) / (PASS_IS * channel(vsd)));
        if (root > 40.0) return PASS_VT + PASS_SLOPE * root;
        return PASS_VT + PASS_SLOPE * $ln($exp(root) - 1.0);
    endfunction

    function automatic real ratio(input logic [4:0] tap);
        return DIV_RATIO_0 - DIV_RATIO_STEP * real'(tap);
    endfunction

    // Zero at no error, so the stage's rest value stays its own
    function automatic real dead_zone(input real error, input real zone, input real gain, input real knee,
                                      input real limit);
        real current;
        current = gain * knee * (soft_plus((error - zone) / knee) - soft_plus(-zone / knee));
        if (current < 0.0) return 0.0;
        if (current > limit) return limit;
        return current;
    endfunction

    // The copy stays under its rest cancel until the move passes the threshold, so a slow fall
    // of a few tens of mV puts no current onto the gate. A parabola over the knee joins the line.
    function automatic real threshold(input real move, input real level, input real knee, input real gain);
        real over;
        over = move - level;
        if (over <= 0.0) return 0.0;
        if (over < knee) return gain * over * over / (2.0 * knee);
        return gain * (over - knee / 2.0);
    endfunction

    function automatic real amplifier(input real error, input real tail, input real gate);
        real linear;
        linear = AMP_VLIN * (tail / AMP_TAIL) ** AMP_VLIN_POWER;
        return tail * $tanh((error - AMP_OFFSET) / linear) - AMP_GOUT * (gate - AMP_VG);
    endfunction

    function automatic real clip(input real value, input real limit);
        return value > limit ? limit : value;
    endfunction

    function automatic int delay_steps(input real delay);
        int steps;
        steps = int'(delay / DT);
        if (steps < 1) return 1;
        if (steps > HISTORY - 1) return HISTORY - 1;
        return steps;
    endfunction

    // DC POINT
    // The amplifier's output conductance moves the balance by well under a millivolt,
    // so three passes of the fixed point are enough.
    function automatic real dc_pin(input real supply, input real reference, input real load,
                                   input logic [4:0] tap);
        real pin, gate, share;
        pin = reference / ratio(tap);
        for (int pass = 0; pass < 3; pass++) begin
            gate = supply - pass_vsg(load + pin / DIV_RES - DIS_SRC_REST + CHG_SK_REST, supply - pin);
            share = (AMP_GOUT * (gate - AMP_VG) + DIS_PD_REST - CHG_CH_REST) / AMP_TAIL;
            if (share > 0.99) share = 0.99;
            if (share < -0.99) share = -0.99;
            pin = (reference + AMP_OFFSET + AMP_VLIN * 0.5 * $ln((1.0 + share) / (1.0 - share))) / ratio(tap);
        end
        return pin;
    endfunction

    function automatic real dc_gate(input real supply, input real reference, input real load,
                                    input logic [4:0] tap);
        real pin;
        pin = dc_pin(supply, reference, load, tap);
        return supply - pass_vsg(load + pin / DIV_RES - DIS_SRC_REST + CHG_SK_REST, supply - pin);
    endfunction

    // INTEGRATION STEP
    always @(posedge clk) begin : step
        real load, pin, gate, top, fb, slope, move, jump, move_fast, move_slow, code_fast, code_slow;
        real dis_l, chg_l, dis_f, dis_h, chg_f, chg_h, dis_i, chg_i, dis_t, chg_t;
        real error, tail, clamp;
        real i_pd, i_src, i_ch, i_sk;
        real i_gate, i_out, i_zero;
        real c_gate, c_out, det, dv_gate, dv_out;

        // State, or the DC point on the first step
        if (started) begin
            load = v_load;
            gate = v_gate;
            top = v_top;
            move_fast = v_move_fast;
            move_slow = v_move_slow;
            code_fast = v_code_fast;
            code_slow = v_code_slow;
            slope = dv_load;
            dis_l = dis_level;
            chg_l = chg_level;
            dis_f = dis_fast;
            dis_h = dis_hold;
            chg_f = chg_fast;
            chg_h = chg_hold;
            dis_i = dis_slope;
            chg_i = chg_slope;
        end else begin
            load = dc_pin(vin, vref, iload, code) - R_WIRE * iload;
            gate = dc_gate(vin, vref, iload, code);
            top = gate;
            move_fast = 0.0;
            move_slow = 0.0;
            code_fast = 0.0;
            code_slow = 0.0;
            slope = 0.0;
            dis_l = 0.0;
            chg_l = 0.0;
            dis_f = 0.0;
            dis_h = 0.0;
            chg_f = 0.0;
            chg_h = 0.0;
            dis_i = 0.0;
            chg_i = 0.0;
        end

        // The wire carries the load and the charge of C_L, so the pin sits above the load by that drop.
        pin = load + R_WIRE * (iload + C_L * slope);
        move = started ? pin - v_pin_last : 0.0;

        // Divider
        // fb is the resistive ratio of the pin less the parts of its moves and code steps still to come.
        if (started && code != v_code) begin
            jump = (ratio(code) - ratio(v_code)) * pin;
            code_fast = code_fast + DIV_CODE_FAST * jump;
            code_slow = code_slow + (1.0 - DIV_CODE_SHARE - DIV_CODE_FAST) * jump;
        end
        move_fast = move_fast + DIV_CAP_FAST * move - move_fast * DT / DIV_CAP_FAST_TAU;
        move_slow = move_slow + (ratio(code) - DIV_CAP_RATIO - DIV_CAP_FAST) * move - move_slow * DT / DIV_TAU;
        code_fast = code_fast - code_fast * DT / DIV_CODE_FAST_TAU;
        code_slow = code_slow - code_slow * DT / DIV_CODE_SLOW_TAU;
        fb = ratio(code) * pin - move_fast - move_slow - code_fast - code_slow;

        // Level stages
        error = vref - fb;
        dis_l = dis_l + (dis_history[(now + HISTORY - delay_steps(DIS_DELAY)) % HISTORY] - dis_l) * DT / DIS_LAG;
        chg_l = chg_l + (chg_history[(now + HISTORY - delay_steps(CHG_DELAY)) % HISTORY] - chg_l) * DT / CHG_LAG;

        // Slope stages
        dis_f = dis_f - (1.0 - DIS_SLOPE_KEEP) * move - dis_f * DT / DIS_SLOPE_FAST;
        dis_h = dis_h - DIS_SLOPE_KEEP * move - dis_h * DT / DIS_SLOPE_HOLD;
        chg_f = chg_f + (1.0 - CHG_SLOPE_KEEP) * move - chg_f * DT / CHG_SLOPE_FAST;
        chg_h = chg_h + CHG_SLOPE_KEEP * move - chg_h * DT / CHG_SLOPE_HOLD;
        dis_t = threshold(dis_f + dis_h, DIS_SLOPE_TH, DIS_SLOPE_KNEE, DIS_SLOPE_G);
        chg_t = threshold(chg_f + chg_h, CHG_SLOPE_TH, CHG_SLOPE_KNEE, CHG_SLOPE_G);
        dis_i = dis_i + (dis_target_history[(now + HISTORY - delay_steps(DIS_SLOPE_DELAY)) % HISTORY] - dis_i)
                        * DT / DIS_SLOPE_LAG;
        chg_i = chg_i + (chg_target_history[(now + HISTORY - delay_steps(CHG_SLOPE_DELAY)) % HISTORY] - chg_i)
                        * DT / CHG_SLOPE_LAG;

        // Sensor outputs
        i_pd = DIS_PD_REST
               + clip(dis_i + dead_zone(dis_l, DIS_PD_DZ, DIS_PD_G, DIS_PD_KNEE, DIS_PD_LIMIT), DIS_GATE_LIMIT);
        i_src = DIS_SRC_REST + dead_zone(dis_l, DIS_SRC_DZ, DIS_SRC_G, DIS_SRC_KNEE, DIS_SRC_LIMIT);
        clamp = (vin - gate - CHG_CLAMP_VSG) / CHG_CLAMP_SOFT;
        if (clamp < 0.0) clamp = 0.0;
        if (clamp > 1.0) clamp = 1.0;
        i_ch = CHG_CH_REST
               + clamp * clip(chg_i + dead_zone(chg_l, CHG_CH_DZ, CHG_CH_G, CHG_CH_KNEE, CHG_CH_LIMIT), CHG_GATE_LIMIT);
        i_sk = CHG_SK_REST + dead_zone(chg_l, CHG_SK_DZ, CHG_SK_G, CHG_SK_KNEE, CHG_SK_LIMIT);

        // Amplifier with its boosted tail
        tail = AMP_TAIL + dead_zone(dis_l, DIS_BOOST_DZ, DIS_BOOST_G, DIS_BOOST_KNEE, DIS_BOOST_LIMIT)
                        + dead_zone(chg_l, CHG_BOOST_DZ, CHG_BOOST_G, CHG_BOOST_KNEE, CHG_BOOST_LIMIT);

        // Node currents
        i_gate = amplifier(-error, tail, gate) - i_pd + i_ch;
        i_out = pass_current(vin - gate, vin - pin) + i_src - i_sk - pin / DIV_RES - iload;

        // Charge balance
        // (C_GS + C_GD) dVg - C_GD dVo = i_gate - i_z, (C_L + C_OUT + C_GD) dVo - C_GD dVg = i_out + i_z
        // and C_C (dVt - dVo) = i_z, with i_z = (Vg - Vt) / R_Z through the zero resistor
        i_zero = (gate - top) / R_Z;
        c_gate = C_GS + C_GD;
        c_out = C_L + C_OUT + C_GD;
        det = c_gate * c_out - C_GD * C_GD;
        dv_gate = (c_out * (i_gate - i_zero) + C_GD * (i_out + i_zero)) / det;
        dv_out = (C_GD * (i_gate - i_zero) + c_gate * (i_out + i_zero)) / det;
        top = top + (dv_out + i_zero / C_C) * DT;
        gate = gate + dv_gate * DT;
        if (gate > vin) gate = vin;
        if (gate < 0.0) gate = 0.0;

        v_load <= load + dv_out * DT;
        v_gate <= gate;
        v_top <= top;
        v_move_fast <= move_fast;
        v_move_slow <= move_slow;
        v_code_fast <= code_fast;
        v_code_slow <= code_slow;
        v_code <= code;
        v_pin_last <= pin;
        dv_load <= dv_out;
        dis_history[now] <= error;
        chg_history[now] <= -error;
        dis_target_history[now] <= dis_t;
        chg_target_history[now] <= chg_t;
        now <= (now + 1) % HISTORY;
        dis_level <= dis_l;
        chg_level <= chg_l;
        dis_fast <= dis_f;
        dis_hold <= dis_h;
        chg_fast <= chg_f;
        chg_hold <= chg_h;
        dis_slope <= dis_i;
        chg_slope <= chg_i;
        started <= 1'b1;
    end

    assign vout = started ? v_load : dc_pin(vin, vref, iload, code) - R_WIRE * iload;
    assign vgate = started ? v_gate : dc_gate(vin, vref, iload, code);

endmodule
