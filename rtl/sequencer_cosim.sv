// ------------------------------------------------------------------------------
// sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic clk,
  input  logic rstn,
  input  logic cath,
  input  logic anod,
  output logic rta,
  output logic rtb,
  output logic park,
  output logic rst,
  output logic smpd,
  output logic smpx,
  output logic az,
  output logic ci,
  output logic trf,
  output logic ars,
  output logic valid
);

  // d_cosim hands Icarus the starting level of rstn with no event, so a reset
  // held from time zero would never reach the asynchronous flops. A copy
  // delayed by 1 ns steps from X to 0 and is seen as an edge.
  wire rstn_late;
  assign #1 rstn_late = rstn;

  sequencer core (
    .clk, .rstn(rstn_late), .cath, .anod,
    .rta, .rtb, .park, .rst, .smpd, .smpx, .az, .ci, .trf, .ars, .valid
  );

endmodule
