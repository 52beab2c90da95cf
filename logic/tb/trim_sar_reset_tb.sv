// Power-up reset test of trim_sar with its inputs unknown.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    // CASES
    // Case 0 leaves stored_code unknown. Case k + 1 holds stored_code at k.
    localparam int CASES = 33;
    localparam int OUTPUTS = 6;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic [4:0] stored_code [CASES];
    logic [4:0] code        [CASES];
    logic       done        [CASES];
    int         output_unknowns [CASES];
    int         state_unknowns  [CASES];

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) count++;
        return count;
    endfunction

    // ONE INSTANCE PER CASE
    // Every instance powers up once, so no case inherits the state of another.
    for (genvar index = 0; index < CASES; index++) begin : cases
        trim_sar dut (
            .clk         (clk),
            .rst_n       (rst_n),
            .start       (start),
            .cmp         (cmp),
            .stored_code (stored_code[index]),
            .code        (code[index]),
            .done        (done[index])
        );

        initial begin
            stored_code[index] = (index == 0) ? 5'bxxxxx : 5'(index - 1);
            wait (rst_n === 1'b1);
            #50;
            output_unknowns[index] = unknown_bits({done[index], code[index]}, OUTPUTS);
            state_unknowns[index]  = unknown_bits({dut.trimming, dut.phase, dut.bit_mask, dut.sar},
                                                  $bits({dut.trimming, dut.phase, dut.bit_mask, dut.sar}));
        end
    end

    // POWER-UP
    // rst_n starts unknown so that its fall is an edge, as at power-up, and
    // clk, start and cmp stay unknown through and after reset.
    initial begin
        clk   = 1'bx;
        start = 1'bx;
        cmp   = 1'bx;
        rst_n = 1'bx;
        #20 rst_n = 1'b0;
        #200 rst_n = 1'b1;
    end

    // REPORT
    initial begin
        int total_outputs;
        int total_state;

        wait (rst_n === 1'b1);
        #100;
        total_outputs = 0;
        total_state = 0;
        for (int index = 0; index < CASES; index++) begin
            string label;

            if (index == 0) label = "stored_x";
            else label = $sformatf("stored_%0d", index - 1);
            $display("case %s: code=%b done=%b unknown_outputs=%0d unknown_state=%0d",
                     label, code[index], done[index], output_unknowns[index], state_unknowns[index]);
            total_outputs += output_unknowns[index];
            total_state += state_unknowns[index];
        end
        $display("reset cases = %0d unknown_outputs = %0d unknown_state = %0d",
                 CASES, total_outputs, total_state);
        $finish;
    end

endmodule
