// ----------------------------------------------------------------------------
// logic_counter.sv  small counter for the netlist generator test
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module logic_counter (
    input  logic       CLK,
    input  logic       RST_N,
    output logic [2:0] COUNT,
    output logic       CARRY
);
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) COUNT <= '0;
        else        COUNT <= COUNT + 3'd1;

    assign CARRY = &COUNT;
endmodule
