// ============================================================================
// vq_testreg.sv  serial test register of the divider
// ============================================================================

module vq_testreg (
    input  logic TCK,
    input  logic TDI,
    input  logic TLD,
    input  logic TRSTN,
    output logic TDO,
    output logic FORCE,
    output logic SEL1,
    output logic SEL2,
    output logic SEL3,
    output logic SEL4,
    output logic SEL5,
    output logic SEL6,
    output logic SEL7
);

    logic [3:0] shift;
    logic [3:0] update;
    logic [2:0] tap;

    // Shift stage
    // The stage shifts toward bit 0, so the first bit written on TDI lands in
    // bit 0 (FORCE) after four TCK rising edges, and TAP follows it LSB first.
    always_ff @(posedge TCK or negedge TRSTN)
        if (!TRSTN) shift <= 4'b0000;
        else        shift <= {TDI, shift[3:1]};

    assign TDO = shift[0];

    // Update stage
    always_ff @(posedge TLD or negedge TRSTN)
        if (!TRSTN) update <= 4'b0000;
        else        update <= shift;

    // Tap decode
    // One-hot here keeps the decoder out of the VDD domain.
    assign FORCE = update[0];
    assign tap   = update[3:1];
    assign SEL1  = (tap == 3'd1);
    assign SEL2  = (tap == 3'd2);
    assign SEL3  = (tap == 3'd3);
    assign SEL4  = (tap == 3'd4);
    assign SEL5  = (tap == 3'd5);
    assign SEL6  = (tap == 3'd6);
    assign SEL7  = (tap == 3'd7);

endmodule
