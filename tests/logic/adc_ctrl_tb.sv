// ----------------------------------------------------------------------------
// adc_ctrl_tb.sv  self-checking bench and reset test of adc_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 100fs

module adc_ctrl_tb;

    localparam real HALF_PERIOD = 7.8125;
    localparam real CHECK_DELAY = 2.0;
    localparam real COMP_DELAY  = 2.5;
    localparam real COMP_HOLD   = 1.0;
    localparam real TIME_LIMIT  = 60000.0;
    localparam int  REPORT_MAX  = 40;

    localparam logic [3:0]  RESET_CODE        = 4'd8;
    localparam logic [14:0] RESET_THERMOMETER = 15'h00ff;

    // Analog level of each sample in LSB, taken in turn on every edge 0. The
    // list holds both ends, out-of-range levels and a level just below a
    // threshold.
    localparam int LEVEL_COUNT = 24;
    real levels [LEVEL_COUNT] = '{
        0.5, 15.5, 7.5, 8.5, 0.0, 15.0, 1.5, 14.5, 2.5, 13.5, 3.5, 12.5,
        4.5, 11.5, 5.5, 10.5, 6.5, 9.5, 7.999, 8.0, -3.0, 21.0, 3.2, 12.9
    };

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        CLK     = 1'b0;
    logic        PD      = 1'b0;
    logic        BIAS_OK = 1'bx;
    logic        COMP    = 1'bx;

    logic        TOPRST, TRACK, CLKC, STROBE, DAC_EN, RST_INT;
    logic [3:0]  B, DOUT;
    logic [14:0] T;

    adc_ctrl dut (
        .CLK     (CLK),
        .PD      (PD),
        .BIAS_OK (BIAS_OK),
        .COMP    (COMP),
        .TOPRST  (TOPRST),
        .TRACK   (TRACK),
        .CLKC    (CLKC),
        .B       (B),
        .T       (T),
        .DOUT    (DOUT),
        .STROBE  (STROBE),
        .DAC_EN  (DAC_EN),
        .RST_INT (RST_INT)
    );

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // The decision is valid from shortly after CLKC rises until just after it
    // falls. Outside that window COMP carries noise, so a register that
    // samples on the wrong edge reads garbage.
    real level = 0.0;
    int  noise_seed = 1;

    always @(posedge CLKC) begin
        #COMP_DELAY;
        if (CLKC === 1'b1) COMP = (level >= real'(B));
    end

    always @(negedge CLKC) begin
        #COMP_HOLD;
        COMP = $random(noise_seed) & 1;
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The model follows the edges of the bench clock itself. It reads no
    // signal of the device, only PD, BIAS_OK and its own level list.
    bit          model_known   = 1'b0;
    int          ready_edges;
    int          edge_number;
    int          retimed_samples;
    int          level_index   = 0;
    bit          converting;
    logic [3:0]  sample_code;

    logic        want_toprst, want_track, want_clkc, want_strobe;
    logic        want_dac_en, want_rst_int;
    logic [3:0]  want_b, want_dout;
    logic [14:0] want_t;

    int          codes_seen    = 0;
    int          releases_seen = 0;

    function automatic bit reset_asserted();
        return PD === 1'b1 || BIAS_OK === 1'b0;
    endfunction

    function automatic logic [3:0] quantize(real value);
        if (value <= 0.0)  return 4'd0;
        if (value >= 15.0) return 4'd15;
        return 4'(int'($floor(value)));
    endfunction

    function automatic logic [14:0] thermometer(logic [3:0] code);
        return 15'((16'd1 << code) - 16'd1);
    endfunction

    // Trial register after a rising edge: the bits decided on edges 2, 4, 6
    // and 8 so far, then the next trial bit.
    function automatic logic [3:0] trial(int number, logic [3:0] code);
        int decided;
        decided = (number >= 2 && number <= 8) ? number / 2 : 0;
        if (decided == 0) return 4'b1000;
        return (code & (4'b1111 << (4 - decided))) | (4'b1000 >> decided);
    endfunction

    task automatic model_reset();
        ready_edges     = 0;
        edge_number     = -1;
        retimed_samples = 0;
        converting      = 1'b0;
        want_toprst     = 1'b1;
        want_track      = 1'b0;
        want_clkc       = 1'b0;
        want_b          = 4'b1000;
        want_dout       = RESET_CODE;
        want_t          = RESET_THERMOMETER;
        want_strobe     = 1'b0;
        want_dac_en     = 1'b0;
        want_rst_int    = 1'b1;
    endtask

    task automatic model_inputs();
        model_known = model_known || !($isunknown(PD) || $isunknown(BIAS_OK));
        if (model_known && reset_asserted()) model_reset();
    endtask

    // Two clock edges pass through the synchroniser, and the next is edge 9
    // of the first sample.
    task automatic model_rise();
        if (!model_known || reset_asserted()) return;

        if (ready_edges < 2) begin
            ready_edges++;
            return;
        end
        edge_number = (edge_number < 0) ? 9 : (edge_number + 1) % 16;

        case (edge_number)
            0: begin
                want_toprst = 1'b0;
                level       = levels[level_index];
                level_index = (level_index + 1) % LEVEL_COUNT;
                sample_code = quantize(level);
                converting  = 1'b1;
            end
            9: begin
                want_dout = converting ? sample_code : RESET_CODE;
                want_t    = thermometer(want_dout);
                if (converting) codes_seen |= 1 << sample_code;
                converting = 1'b0;
                retimed_samples++;
                if (retimed_samples == 4) begin
                    want_rst_int = 1'b0;
                    want_dac_en  = 1'b1;
                    releases_seen++;
                end
            end
            10: want_toprst = 1'b1;
            default: ;
        endcase

        want_strobe = edge_number == 9;
        want_b      = converting ? trial(edge_number, sample_code) : 4'b1000;
    endtask

    task automatic model_fall();
        if (!model_known || reset_asserted() || edge_number < 0) return;
        if (edge_number == 9) want_track = 1'b1;
        if (edge_number == 0) want_track = 1'b0;
        want_clkc = edge_number == 1 || edge_number == 3 || edge_number == 5 || edge_number == 7;
    endtask

    // ------------------------------------------------------------------------
    // Clock, 64 MHz
    // ------------------------------------------------------------------------

    always begin
        #HALF_PERIOD;
        CLK = 1'b1;
        model_rise();
        #HALF_PERIOD;
        CLK = 1'b0;
        model_fall();
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks          = 0;
    int failures        = 0;
    int unknown_outputs = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= REPORT_MAX)
            $display("FAIL %0.3f ns, edge %0d: %s", $realtime, edge_number, message);
    endtask

    task automatic expect_bits(string name, logic [14:0] actual, logic [14:0] wanted);
        checks++;
        if (actual !== wanted) fail($sformatf("%s is %0h, model %0h", name, actual, wanted));
    endtask

    task automatic compare();
        if (!model_known) return;
        expect_bits("TOPRST",  TOPRST,  want_toprst);
        expect_bits("TRACK",   TRACK,   want_track);
        expect_bits("CLKC",    CLKC,    want_clkc);
        expect_bits("B",       B,       want_b);
        expect_bits("T",       T,       want_t);
        expect_bits("DOUT",    DOUT,    want_dout);
        expect_bits("STROBE",  STROBE,  want_strobe);
        expect_bits("DAC_EN",  DAC_EN,  want_dac_en);
        expect_bits("RST_INT", RST_INT, want_rst_int);
    endtask

    always @(CLK) begin
        #CHECK_DELAY;
        compare();
    end

    function automatic int unknown_bits();
        logic [28:0] outputs;
        int count = 0;
        outputs = {TOPRST, TRACK, CLKC, B, T, DOUT, STROBE, DAC_EN, RST_INT};
        for (int i = 0; i < 29; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    task automatic count_unknown(string moment);
        int count;
        count = unknown_bits();
        unknown_outputs += count;
        if (count > 0) $display("UNKNOWN %0.3f ns: %0d output bits X or Z %s", $realtime, count, moment);
    endtask

    // Sampling order around edge 0 and edge 10
    // The top plates must open before the tracking switches, and the tracking
    // switches must close before the top plates, each by half a clock.
    realtime toprst_fall = 0.0;
    realtime track_rise  = 0.0;

    function automatic bit half_clock(realtime gap);
        return gap > HALF_PERIOD - 0.001 && gap < HALF_PERIOD + 0.001;
    endfunction

    always @(negedge TOPRST) toprst_fall = $realtime;
    always @(posedge TRACK)  track_rise  = $realtime;

    always @(negedge TRACK) if (model_known && !reset_asserted()) begin
        checks++;
        if (TOPRST !== 1'b0 || !half_clock($realtime - toprst_fall))
            fail($sformatf("TRACK opened %0.3f ns after TOPRST", $realtime - toprst_fall));
    end

    always @(posedge TOPRST) if (model_known && !reset_asserted()) begin
        checks++;
        if (TRACK !== 1'b1 || !half_clock($realtime - track_rise))
            fail($sformatf("TOPRST closed %0.3f ns after TRACK", $realtime - track_rise));
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic drive(logic power_down, logic bias_ok);
        PD      = power_down;
        BIAS_OK = bias_ok;
        model_inputs();
        #1.0;
        compare();
    endtask

    // The edge number is read just after the model has stepped.
    task automatic after_edge(int number, real delay);
        do begin
            @(posedge CLK);
            #0.1;
        end while (edge_number != number);
        #(delay - 0.1);
    endtask

    task automatic after_clocks(int count, bit clock_high);
        repeat (count) @(posedge CLK);
        if (clock_high) #3.0;
        else            #(HALF_PERIOD + 3.0);
    endtask

    task automatic run_samples(int count);
        repeat (count) after_edge(9, 1.0);
    endtask

    initial begin
        // Supply ramp with PD low, every register unknown
        #20.3;
        drive(1'b0, 1'b0);
        count_unknown("after BIAS_OK fell");
        after_clocks(6, 1'b0);
        count_unknown("with BIAS_OK held low");

        // First samples and the integrator hold
        drive(1'b0, 1'b1);
        run_samples(LEVEL_COUNT + 4);

        // Power-down during a conversion, then a wake with a slow bias
        after_edge(5, 3.0);
        drive(1'b1, 1'b1);
        after_clocks(8, 1'b1);
        drive(1'b1, 1'b0);
        after_clocks(5, 1'b0);
        drive(1'b0, 1'b0);
        after_clocks(7, 1'b1);
        drive(1'b0, 1'b1);
        run_samples(8);

        // Bias lost while tracking, regained on a high clock
        after_edge(12, 10.0);
        drive(1'b0, 1'b0);
        after_clocks(3, 1'b1);
        drive(1'b0, 1'b1);
        run_samples(6);

        // Bias glitch shorter than a clock during a decision
        after_edge(3, 9.0);
        drive(1'b0, 1'b0);
        drive(1'b0, 1'b1);
        run_samples(2);

        // Power-down during the integrator hold
        // PD is released with CLK low. With CLK high the gated clock rises at
        // the instant the reset is removed, and the simulator may count that
        // edge in the synchroniser.
        after_edge(14, 9.0);
        drive(1'b1, 1'b1);
        after_clocks(4, 1'b0);
        drive(1'b0, 1'b1);
        run_samples(10);

        count_unknown("at the end");

        for (int code = 0; code < 16; code++)
            if (!codes_seen[code]) fail($sformatf("code %0d never converted", code));
        if (releases_seen != 4) fail($sformatf("%0d integrator releases, 4 expected", releases_seen));

        $display("logic_tb summary: checks=%0d failures=%0d unknown_outputs=%0d",
                 checks, failures, unknown_outputs);
        $finish;
    end

    initial begin
        #TIME_LIMIT;
        $display("logic_tb: time limit of %0.0f ns reached", TIME_LIMIT);
        $fatal(1);
    end

endmodule
