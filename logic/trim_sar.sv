// Successive-approximation search for the divider tap code during production trim.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,          // 1 when VOUT is above the tester target
    input  logic [4:0] stored_code,  // production code from non-volatile storage
    output logic [4:0] code,
    output logic       done
);

    // SETTLING
    // Each bit is held for 10 edges, so the comparator decides 2.25 us after
    // the code moves. A code step of the transistors at 1 mA is then within
    // 0.1 mV of its end (16 to 24 and back, tt, ss_hot and ss_cold). With 8
    // edges the Verilator bench against the model ended 3 near-tie trims high.
    localparam int EDGES_PER_BIT = 10;
    localparam int PHASE_BITS = $clog2(EDGES_PER_BIT);
    localparam logic [PHASE_BITS-1:0] LAST_PHASE = PHASE_BITS'(EDGES_PER_BIT - 1);

    // STATE
    logic [4:0]            sar;
    logic [4:0]            bit_mask;   // one-hot bit under test, zero when idle
    logic [PHASE_BITS-1:0] phase;
    logic                  trimming;   // selects the SAR register over stored_code

    // SEARCH
    // A bit is set at phase 0 and the comparator fires on every edge after
    // it. The decision taken on the edge that moves phase to LAST_PHASE,
    // 2.25 us after the code moved, is sampled together with the next edge,
    // before the comparator's next result can reach cmp.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sar      <= 5'b10000;
            bit_mask <= 5'b00000;
            phase    <= '0;
            trimming <= 1'b0;
            done     <= 1'b0;
        end else if (bit_mask == 5'b00000) begin
            if (start && !done) begin
                sar      <= 5'b10000;
                bit_mask <= 5'b10000;
                phase    <= '0;
                trimming <= 1'b1;
            end
        end else begin
            if (phase == LAST_PHASE) begin
                phase    <= '0;
                sar      <= (cmp ? (sar & ~bit_mask) : sar) | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                done     <= bit_mask[0];
            end else begin
                phase <= phase + 1'b1;
            end
        end
    end

    // OUTPUT SELECT
    // The stored code reaches the divider straight after reset, so a part
    // powers up at its trimmed code with CLK held low.
    assign code = trimming ? sar : stored_code;

endmodule
