// ------------------------------------------------------------------------------
// sequencer_demo_tb.sv  prints the controls of one record
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_demo_tb;

  localparam real CLOCK_NS = 50_000.0;
  localparam real FLAG_NS  = 1_000.0;

  logic clk;
  logic rstn;
  logic cath = 1'b0;
  logic anod = 1'b0;
  logic rta, rtb, park, rst, smpd, smpx, az, ci, trf, ars, valid;

  sequencer dut (
    .clk, .rstn, .cath, .anod,
    .rta, .rtb, .park, .rst, .smpd, .smpx, .az, .ci, .trf, .ars, .valid
  );

  // rising edges at 0, 50, 100 us
  always begin
    clk = 1'b1;
    #(CLOCK_NS / 2);
    clk = 1'b0;
    #(CLOCK_NS / 2);
  end

  // --- stimulus -------------------------------------------------------------

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
    #(FLAG_NS);
  endtask

  // Each pair starts on a rising edge and lasts 40 clocks. The first flag is
  // high for 10 clocks, then 1 clock of interphase and 10 of the second flag.
  task automatic run_pair(input bit anodic_first);
    if (anodic_first) anod = 1'b1; else cath = 1'b1;
    wait_clocks(10);
    anod = 1'b0;
    cath = 1'b0;
    wait_clocks(1);
    if (anodic_first) cath = 1'b1; else anod = 1'b1;
    wait_clocks(10);
    anod = 1'b0;
    cath = 1'b0;
    wait_clocks(19);
  endtask

  // --- printout -------------------------------------------------------------

  // One line for every change, with the half clock since the start (odd on
  // falling edges).
  initial begin
    $display("   time_us  half  clk  cath anod  rta rtb park  rst ci az ars smpx smpd trf valid");
    forever begin
      @(cath, anod, rta, rtb, park, rst, smpd, smpx, az, ci, trf, ars, valid);
      #0;
      $display("%10.3f  %4d   %b    %b    %b     %b   %b   %b     %b   %b  %b  %b   %b    %b    %b   %b",
               $realtime / 1000.0, int'($realtime / (CLOCK_NS / 2)), clk,
               cath, anod, rta, rtb, park, rst, ci, az, ars, smpx, smpd, trf, valid);
    end
  end

  // --- sequence -------------------------------------------------------------

  initial begin
    rstn = 1'b0;
    #(3.2 * CLOCK_NS);
    rstn = 1'b1;
    wait_clocks(11);
    run_pair(1'b0);
    run_pair(1'b1);
    run_pair(1'b0);
    run_pair(1'b1);
    wait_clocks(4);
    $finish;
  end

endmodule
