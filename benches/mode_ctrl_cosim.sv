// Shell that gives the mode controller a timescale for ngspice's d_cosim.
`timescale 1ns / 1ps
module mode_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire lna_en,
    input  wire test_req,
    input  wire duty_req,
    output wire core_en,
    output wire det_en,
    output wire att_en,
    output wire test_ready,
    output wire duty
);
    mode_ctrl controller (.*);
endmodule
