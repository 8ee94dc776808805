// ----------------------------------------------------------------------------
// logic_tb_stub.sv  stand-in benches for the logic_tb script tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stub_known;
    initial begin
        $display("FAIL 384.812 ns, edge 8: DOUT is 0, model 8");
        $display("logic_tb summary: checks=120 failures=7 unknown_outputs=2");
        $finish;
    end
endmodule

module stub_silent;
    initial #10 $finish;
endmodule

module stub_fatal;
    initial begin
        #10 $display("logic_tb: time limit of 10 ns reached");
        $fatal(1);
    end
endmodule

module stub_hang;
    logic clock = 1'b0;
    always #1 clock = ~clock;
endmodule
