// ----------------------------------------------------------------------------
// adc_ctrl.sv  SAR sequencer, code retiming and power-down clock gate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module adc_ctrl (
    input  logic        CLK,
    input  logic        PD,
    input  logic        BIAS_OK,
    input  logic        COMP,
    output logic        TOPRST,
    output logic        TRACK,
    output logic        CLKC,
    output logic [3:0]  B,
    output logic [14:0] T,
    output logic [3:0]  DOUT,
    output logic        STROBE,
    output logic        DAC_EN,
    output logic        RST_INT
);

    localparam logic [3:0] MID_SCALE = 4'd8;
    localparam logic [3:0] FIRST_TRIAL = 4'b1000;

    // Clock gate
    // The only gate on the running clock. Nothing downstream toggles in
    // power-down. A runt edge at PD release may or may not count as the
    // synchroniser's first edge, and its second stage absorbs either outcome.
    logic clock;
    assign clock = CLK & ~PD;

    // Reset synchroniser
    logic reset_async_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_async_n = BIAS_OK & ~PD;

    always_ff @(posedge clock or negedge reset_async_n)
        if (!reset_async_n) reset_sync <= 2'b00;
        else                reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Edge counter
    // Reset to 8, so the first edge is edge 9 and the first sample gets a
    // whole tracking phase.
    logic [3:0] phase;
    logic [3:0] next_phase;

    assign next_phase = phase + 4'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) phase <= 4'd8;
        else          phase <= next_phase;

    // Top-plate switch, open from edge 0 to edge 10
    // It closes one edge late, after the bottom plates are back on the
    // op-amp outputs. The top plates then return to VCM on their own, and
    // the difference between the output and reference common modes is not
    // dumped into VCM.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)                 TOPRST <= 1'b1;
        else if (next_phase == 4'd0)  TOPRST <= 1'b0;
        else if (next_phase == 4'd10) TOPRST <= 1'b1;

    // Tracking switches, closed from the falling edge after edge 9 to the one
    // after edge 0
    // They are open in reset, which keeps the bootstrap capacitors charged for
    // the first sample.
    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) TRACK <= 1'b0;
        else          TRACK <= (phase >= 4'd9);

    // Comparator clock, high from the falling edge after edges 1, 3, 5 and 7
    // to the falling edge after the next one
    // The decision is read on the rising edge in the middle of the pulse. The
    // half clock of delay gives the first bit's plates time to settle after
    // the local non-overlap delay, which holds the reference drivers off for
    // 1 to 2.3 ns after TRACK falls.
    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) CLKC <= 1'b0;
        else          CLKC <= phase[0] && (phase <= 4'd7);

    // Successive approximation
    // The comparator clocked on edge 2k-1 is read on edge 2k, which keeps its
    // bit and sets the trial bit below it.
    logic decide;
    logic [1:0] bit_index;

    assign decide = ~next_phase[0] && (next_phase >= 4'd2) && (next_phase <= 4'd8);
    assign bit_index = 2'd3 - 2'(next_phase[3:1] - 3'd1);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            B <= FIRST_TRIAL;
        else if (next_phase == 4'd9)
            B <= FIRST_TRIAL;
        else if (decide) begin
            B[bit_index] <= COMP;
            if (bit_index != 2'd0) B[bit_index - 2'd1] <= 1'b1;
        end

    // Code retiming on edge 9
    logic [14:0] thermometer;

    always_comb
        for (int i = 0; i < 15; i++)
            thermometer[i] = (B > 4'(i));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            DOUT <= MID_SCALE;
            T    <= 15'h00ff;
        end else if (next_phase == 4'd9) begin
            DOUT <= B;
            T    <= thermometer;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) STROBE <= 1'b0;
        else          STROBE <= (next_phase == 4'd9);

    // Integrator hold
    // Held for three whole samples after the first edge 9, then released on
    // edge 9 together with the DAC.
    logic [1:0] held_samples;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            held_samples <= 2'd0;
            RST_INT      <= 1'b1;
            DAC_EN       <= 1'b0;
        end else if (next_phase == 4'd9 && RST_INT) begin
            if (held_samples == 2'd3) begin
                RST_INT <= 1'b0;
                DAC_EN  <= 1'b1;
            end else begin
                held_samples <= held_samples + 2'd1;
            end
        end

endmodule
