// ============================================================================
// reset_tb.sv  unknown outputs of the test register after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    // TCK, TDI and TLD start unknown, as at power-up, and TRSTN released
    logic TCK, TDI, TLD;
    logic TRSTN = 1'b1;
    wire  TDO, FORCE, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7;

    vq_testreg dut (
        .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRSTN(TRSTN),
        .TDO(TDO), .FORCE(FORCE),
        .SEL1(SEL1), .SEL2(SEL2), .SEL3(SEL3), .SEL4(SEL4),
        .SEL5(SEL5), .SEL6(SEL6), .SEL7(SEL7)
    );

    wire [8:0] outputs = {SEL7, SEL6, SEL5, SEL4, SEL3, SEL2, SEL1, FORCE, TDO};

    // TDI in reset, one bit for each cycle
    logic [7:0] pattern = 8'b0x1x_10x1;

    integer checkpoints = 0;
    integer unknown     = 0;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0:       return "TDO";
            1:       return "FORCE";
            default: return $sformatf("SEL%0d", bit_index - 1);
        endcase
    endfunction

    // Every output bit that is X or Z counts once at each checkpoint
    task automatic check(input string label);
        checkpoints = checkpoints + 1;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ((^outputs[bit_index]) === 1'bx) begin
                unknown = unknown + 1;
                $display("reset_tb: %s is %b %s", output_name(bit_index), outputs[bit_index], label);
            end
    endtask

    task automatic count_powerup();
        integer found = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ((^outputs[bit_index]) === 1'bx) found = found + 1;
        $display("reset_tb: %0d outputs unknown at power-up", found);
    endtask

    initial begin
        #10 count_powerup();

        // Reset asserted from the unknown state
        TRSTN = 1'b0;
        #1 check("with TRSTN just asserted");

        // TCK and TLD toggle while TRSTN stays low, TDI unknown at times
        for (int cycle = 0; cycle < 8; cycle++) begin
            TDI = pattern[cycle];
            #4 TCK = 1'b1;
            #1 check($sformatf("after TCK rise %0d in reset", cycle));
            #4 TLD = 1'b1;
            #1 check($sformatf("after TLD rise %0d in reset", cycle));
            #4 TCK = 1'b0;
            #1 check($sformatf("after TCK fall %0d in reset", cycle));
            #4 TLD = 1'b0;
            #1 check($sformatf("after TLD fall %0d in reset", cycle));
        end

        // Released with the clocks quiet
        TDI = 1'b0;
        #10 TRSTN = 1'b1;
        #1 check("with TRSTN just released");
        #50 check("50 ns after release");

        $display("reset_tb: checkpoints = %0d", checkpoints);
        $display("reset_tb: unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
