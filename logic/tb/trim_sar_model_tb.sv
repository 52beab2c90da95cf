// Self-checking testbench of trim_sar trimming the regulator model.
`timescale 1ns / 1ps

module trim_sar_model_tb;

    // TRIM CONDITIONS
    localparam real VTARGET = 1.80;           // V
    localparam real VREF_NOMINAL = 1.20;      // V
    localparam real VIN_TRIM = 3.3;           // V
    localparam real LOAD_TRIM = 1.0e-3;       // A
    localparam real OFFSET_SPAN = 0.03;       // reference offset runs from -3% to +3%
    localparam int  OFFSET_STEPS = 13;

    // SEQUENCE
    localparam real HALF_PERIOD = 125.0;      // ns, CLK at 4 MHz
    localparam int  CODES = 32;
    localparam int  MSB_CODE = 16;
    localparam int  DECISION_EDGES = 10;
    localparam int  TRIM_EDGES = 5 * DECISION_EDGES;
    localparam int  HOLD_EDGES = 3 * DECISION_EDGES;
    localparam int  IDLE_EDGES = 8;

    // SETTLING
    localparam real PRE_TRIM_NS = 3000.0;
    localparam real DRIFT_SPAN_NS = 500.0;
    localparam real DRIFT_LIMIT = 10.0e-6;    // V over DRIFT_SPAN_NS
    localparam int  MAX_SPANS = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [4:0] stored_code = 5'(MSB_CODE);
    logic [4:0] code;
    logic       done;

    logic       model_clk = 1'b0;
    logic       probing = 1'b1;       // the model takes probe_code instead of code
    logic [4:0] probe_code = 5'd0;
    logic [4:0] model_code;
    real        vin = VIN_TRIM;
    real        vref = VREF_NOMINAL;
    real        iload = LOAD_TRIM;
    real        vout;
    real        vgate;

    real        settled [CODES];
    int         checks = 0;
    int         failed = 0;

    trim_sar dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .cmp         (cmp),
        .stored_code (stored_code),
        .code        (code),
        .done        (done)
    );

    assign model_code = probing ? probe_code : code;

    ldo_model model (
        .clk   (model_clk),
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .code  (model_code),
        .vout  (vout),
        .vgate (vgate)
    );

    // COMPARATOR
    // The comparator fires on every rising CLK edge and its decision reaches
    // cmp after that edge, so trim_sar sees the previous edge's decision.
    always @(posedge clk) cmp <= (vout > VTARGET);

    // MODEL STEPS
    // The model advances DT on each rising edge of its own clock, so that
    // clock runs at DT in simulated time.
    real step_ns;

    initial begin
        step_ns = model.DT * 1.0e9;
        if (!(step_ns > 0.0)) begin
            $display("FAIL model step %g ns", step_ns);
            $finish;
        end
        forever #(step_ns / 2.0) model_clk = ~model_clk;
    end

    // CHECKS
    task automatic check(input bit pass, input string message);
        checks++;
        if (!pass) begin
            failed++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // SETTLED OUTPUT AT EVERY CODE
    // Each code is held until VOUT has moved less than DRIFT_LIMIT over two
    // spans in a row, and for at most MAX_SPANS spans.
    real longest_settle_ns;

    task automatic characterise(input string label);
        real earlier;
        int  spans;
        int  quiet;

        probing = 1'b1;
        longest_settle_ns = 0.0;
        for (int tap = 0; tap < CODES; tap++) begin
            probe_code = 5'(tap);
            spans = 0;
            quiet = 0;
            while (quiet < 2 && spans < MAX_SPANS) begin
                earlier = vout;
                #(DRIFT_SPAN_NS);
                spans++;
                quiet = (magnitude(vout - earlier) <= DRIFT_LIMIT) ? quiet + 1 : 0;
            end
            settled[tap] = vout;
            if (spans * DRIFT_SPAN_NS > longest_settle_ns) longest_settle_ns = spans * DRIFT_SPAN_NS;
            check(vout > 0.0 && vout < vin && vgate >= 0.0 && vgate <= vin,
                  $sformatf("%s: model at code %0d gives VOUT %g V and gate %g V", label, tap, vout, vgate));
            check(quiet == 2,
                  $sformatf("%s: model output still moving at code %0d after %0.f ns, %.1f uV in the last %0.f ns",
                            label, tap, spans * DRIFT_SPAN_NS, (vout - earlier) * 1.0e6, DRIFT_SPAN_NS));
        end
        probing = 1'b0;
    endtask

    // The search keeps a bit while VOUT is not above target, so it ends on
    // the highest code whose settled output is at or below the target.
    function automatic int expected_code();
        int best = 0;

        for (int tap = 0; tap < CODES; tap++)
            if (settled[tap] <= VTARGET) best = tap;
        return best;
    endfunction

    task automatic check_codes(input string label);
        int first_fall = -1;

        for (int tap = CODES - 1; tap > 0; tap--)
            if (!(settled[tap] > settled[tap - 1])) first_fall = tap;
        check(first_fall < 0,
              $sformatf("%s: settled output not rising with code at code %0d (%.5f V after %.5f V)",
                        label, first_fall, settled[first_fall < 0 ? 1 : first_fall],
                        settled[first_fall < 0 ? 0 : first_fall - 1]));
        check(settled[0] <= VTARGET && settled[CODES - 1] > VTARGET,
              $sformatf("%s: target outside the code range, %.5f V at code 0 and %.5f V at code %0d",
                        label, settled[0], settled[CODES - 1], CODES - 1));
    endtask

    // RESET AND POWER-UP
    // CLK stays low, so the stored code must reach the divider through reset alone.
    task automatic reset_to(input int stored, input string label);
        clk = 1'b0;
        start = 1'b0;
        rst_n = 1'b0;
        stored_code = 5'(stored);
        #50;
        check(code === 5'(stored) && done === 1'b0,
              $sformatf("%s: code %b done %b in reset, stored code %0d", label, code, done, stored));
        rst_n = 1'b1;
        #50;
        check(code === 5'(stored) && done === 1'b0,
              $sformatf("%s: code %b done %b after reset with no clock, stored code %0d",
                        label, code, done, stored));
    endtask

    // ONE TRIM
    // start is raised between edges and held high through done and after it.
    task automatic run_trim(input int stored, input int expected, input string label);
        logic [4:0] previous;
        logic [4:0] trimmed;
        int         early_move = -1;
        int         done_edge = -1;
        int         moved_after_done = -1;
        int         dropped_done = -1;

        start = 1'b1;
        for (int edge_index = 0; edge_index <= TRIM_EDGES; edge_index++) begin
            previous = code;
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD);
            if (edge_index == 0)
                check(code === 5'(MSB_CODE) && previous === 5'(stored),
                      $sformatf("%s: code %b after the start edge, from %b", label, code, previous));
            else if (code !== previous && edge_index % DECISION_EDGES != 0 && early_move < 0)
                early_move = edge_index;
            if (done === 1'b1 && done_edge < 0) done_edge = edge_index;
            clk = 1'b0;
        end
        trimmed = code;
        check(early_move < 0,
              $sformatf("%s: code moved %0d edges after start, between decisions", label, early_move));
        check(done_edge == TRIM_EDGES,
              $sformatf("%s: done rose %0d edges after start, not %0d", label, done_edge, TRIM_EDGES));
        check(trimmed === 5'(expected),
              $sformatf("%s: trimmed code %0d, expected %0d (%.5f V at %0d, target %.3f V)",
                        label, trimmed, expected, settled[trimmed], trimmed, VTARGET));

        for (int edge_index = 1; edge_index <= HOLD_EDGES; edge_index++) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD);
            if (code !== trimmed && moved_after_done < 0) moved_after_done = edge_index;
            if (done !== 1'b1 && dropped_done < 0) dropped_done = edge_index;
            clk = 1'b0;
        end
        check(moved_after_done < 0,
              $sformatf("%s: code left %0d %0d edges after done with start high",
                        label, trimmed, moved_after_done));
        check(dropped_done < 0,
              $sformatf("%s: done fell %0d edges after it rose with start high", label, dropped_done));
        start = 1'b0;
    endtask

    // RESET IN THE MIDDLE OF A TRIM
    task automatic interrupted_trim(input int stored, input int stop_edge, input int expected,
                                    input string label);
        int moved = -1;

        reset_to(stored, label);
        #(PRE_TRIM_NS);
        start = 1'b1;
        repeat (stop_edge) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end

        #(HALF_PERIOD / 2.0) rst_n = 1'b0;
        #10;
        check(code === 5'(stored) && done === 1'b0,
              $sformatf("%s: code %b done %b in reset %0d edges into a trim, stored code %0d",
                        label, code, done, stop_edge, stored));
        start = 1'b0;
        #(HALF_PERIOD) rst_n = 1'b1;

        for (int edge_index = 1; edge_index <= IDLE_EDGES; edge_index++) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD);
            if ((code !== 5'(stored) || done !== 1'b0) && moved < 0) moved = edge_index;
            clk = 1'b0;
        end
        check(moved < 0,
              $sformatf("%s: left the stored code %0d edges after an interrupted trim with start low",
                        label, moved));

        #(PRE_TRIM_NS);
        run_trim(stored, expected, {label, ", retrimmed"});
        reset_to(stored, {label, ", after the retrim"});
    endtask

    // SWEEP
    // Every stored code starts one trim, and the offsets take them in turn.
    initial begin
        real   offset;
        int    expected;
        string label;

        #1;
        check(magnitude(step_ns * 500.0 - $floor(step_ns * 500.0 + 0.5)) < 1.0e-6,
              $sformatf("model step %g ns is not an even number of picoseconds", step_ns));

        for (int offset_index = 0; offset_index < OFFSET_STEPS; offset_index++) begin
            offset = OFFSET_SPAN * (2.0 * offset_index / (OFFSET_STEPS - 1) - 1.0);
            vref = VREF_NOMINAL * (1.0 + offset);
            label = $sformatf("offset %s%.1f%%", (offset < -1.0e-9) ? "-" : "+",
                              magnitude(offset) * 100.0);

            rst_n = 1'b0;
            characterise(label);
            check_codes(label);
            expected = expected_code();
            $display("%s: expected code %0d, %.5f V at %0d, %.5f V at %0d, settled within %0.f ns",
                     label, expected, settled[expected], expected, settled[(expected + 1) % CODES],
                     (expected + 1) % CODES, longest_settle_ns);

            for (int stored = offset_index; stored < CODES; stored += OFFSET_STEPS) begin
                string trim_label;

                trim_label = $sformatf("%s, stored code %0d", label, stored);
                reset_to(stored, trim_label);
                #(PRE_TRIM_NS);
                run_trim(stored, expected, trim_label);
                reset_to(stored, {trim_label, ", after the trim"});
            end

            interrupted_trim((offset_index * 7 + 3) % CODES, 1 + (offset_index * 7) % (TRIM_EDGES - 1),
                             expected, $sformatf("%s, interrupted", label));
        end

        if (checks == 0) begin
            failed++;
            $display("FAIL no check ran");
        end
        $display("checks = %0d failed = %0d", checks, failed);
        $finish;
    end

endmodule
