// ----------------------------------------------------------------------------
// logic_tb_broken.sv  bench that does not compile
// ----------------------------------------------------------------------------

module stub_broken;
    initial $display("logic_tb summary: checks=1 failures=0 unknown_outputs=0")
endmodule
