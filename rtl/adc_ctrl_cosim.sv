// ----------------------------------------------------------------------------
// adc_ctrl_cosim.sv  adc_ctrl with one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The ngspice Icarus shim maps d_cosim's port lists element by element onto
// these vectors, element 0 first, so they are declared [0:N] to keep the order
// of rtl/adc_ctrl_rtl.spice. A vector must not exceed 32 bits.
module adc_ctrl_cosim (
    input  logic [0:3]  digital_in,
    output logic [0:28] digital_out
);

    logic        toprst, track, clkc, strobe, dac_en, rst_int;
    logic [3:0]  b, dout;
    logic [14:0] t;

    adc_ctrl control (
        .CLK     (digital_in[0]),
        .PD      (digital_in[1]),
        .BIAS_OK (digital_in[2]),
        .COMP    (digital_in[3]),
        .TOPRST  (toprst),
        .TRACK   (track),
        .CLKC    (clkc),
        .B       (b),
        .T       (t),
        .DOUT    (dout),
        .STROBE  (strobe),
        .DAC_EN  (dac_en),
        .RST_INT (rst_int)
    );

    assign digital_out[0:2]   = {toprst, track, clkc};
    assign digital_out[3:6]   = b;
    assign digital_out[7:10]  = dout;
    assign digital_out[11:13] = {strobe, dac_en, rst_int};

    for (genvar i = 0; i < 15; i++)
        assign digital_out[14 + i] = t[i];

endmodule
