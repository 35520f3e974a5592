// ------------------------------------------------------------------------------
// sequencer.sv  routing, read and reset strobes of the meter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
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

  // step counts the clocks after clock E. A falling edge acts at half clock
  // h = 2 step + 1 and a rising edge at h = 2 step. Odd-h events come from
  // falling-edge flops and even-h events from rising-edge flops. An output
  // with edges of both kinds is the AND of one flop of each, so only one gate
  // input moves at a time and the output cannot glitch.

  localparam int PHASE_MAX = 10;
  localparam int GAP_MAX   = 2;
  localparam int STEP_LAST = 16;
  localparam int HOLD_LAST = 9;    // ten falling edges of reset, as E+6 to E+16

  // --- falling-edge state ---------------------------------------------------

  logic       hold;
  logic       sched;
  logic [4:0] step;
  logic [1:0] pair;
  logic       arm_c, arm_a;
  logic       on_c, on_a;
  logic       done_c, done_a;
  logic [3:0] len;
  logic [1:0] gap;
  logic [3:0] settle;
  logic       strobe;

  logic       ci_n, az_n, rst_n, smpd_n, smpx_n;

  // --- rising-edge state ----------------------------------------------------

  logic       az_p, ars_p, trf_p, valid_p, rst_p, smp_off_p;

  // --- routes ---------------------------------------------------------------

  // A route closes with its flag and stays closed until the falling edge after
  // the flag falls, and opens at once when the other flag rises. arm_x stays
  // set through the phase so the closing term and on_x overlap without a
  // hazard.
  logic route_c, route_a, order;

  assign route_c = ((cath & arm_c) | on_c) & ~anod;
  assign route_a = ((anod & arm_a) | on_a) & ~cath;
  assign order   = pair[0] ^ pair[1];

  assign rta  = order ? route_a : route_c;
  assign rtb  = order ? route_c : route_a;
  assign park = ~(route_c | route_a);

  // --- strobes --------------------------------------------------------------

  assign rst   = rst_n & rst_p;
  assign az    = az_n & az_p;
  assign smpd  = smpd_n & ~smp_off_p;
  assign smpx  = smpx_n & ~smp_off_p;
  assign ci    = ci_n;
  assign trf   = trf_p;
  assign ars   = ars_p;

  assign valid = valid_p;

  // --- protocol -------------------------------------------------------------

  logic end_c, end_a, both_done, error, finish;

  assign end_c     = on_c & ~cath;
  assign end_a     = on_a & ~anod;
  assign both_done = (done_c | end_c) & (done_a | end_a);

  // The fourth pair enters the hold at E+6, so every record starts from the
  // same common-mode preset as the first after reset.
  assign finish    = sched && step == 5'd6 && pair == 2'd3;

  always_comb begin
    error = 1'b0;
    if (!hold) begin
      if (cath & anod)
        error = 1'b1;
      if (sched) begin
        if (cath | anod)
          error = 1'b1;
      end else begin
        if ((cath & ~arm_c) | (anod & ~arm_a))
          error = 1'b1;
        if ((cath | anod) && !(end_c | end_a) && len == 4'(PHASE_MAX))
          error = 1'b1;
        if (!cath && !anod && (done_c ^ done_a) && !both_done && gap == 2'(GAP_MAX))
          error = 1'b1;
      end
    end
  end

  // --- falling-edge sequence ------------------------------------------------

  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn) begin
      hold   <= 1'b1;
      sched  <= 1'b0;
      step   <= '0;
      pair   <= '0;
      arm_c  <= 1'b0;
      arm_a  <= 1'b0;
      on_c   <= 1'b0;
      on_a   <= 1'b0;
      done_c <= 1'b0;
      done_a <= 1'b0;
      len    <= '0;
      gap    <= '0;
      settle <= '0;
      strobe <= 1'b0;
      ci_n   <= 1'b0;
      az_n   <= 1'b1;
      rst_n  <= 1'b1;
      smpd_n <= 1'b0;
      smpx_n <= 1'b0;
    end else if (hold || error || finish) begin
      // Hold, after a finished record or a discard: park, reset the
      // capacitors and preset the accumulator, and wait until both flags
      // have been seen low for the length of a normal capacitor reset before
      // arming a new record.
      sched  <= 1'b0;
      step   <= '0;
      pair   <= '0;
      on_c   <= 1'b0;
      on_a   <= 1'b0;
      done_c <= 1'b0;
      done_a <= 1'b0;
      len    <= '0;
      gap    <= '0;
      strobe <= finish & ~error;
      az_n   <= 1'b1;
      smpx_n <= 1'b0;

      // CI stays closed while a transfer or VALID is under way, so the
      // outputs hold the reading. AZ and ARS follow on the next rising edge
      // with CI open, and SMPD on the falling edge after AZ.
      ci_n   <= ci_n & (trf_p | strobe | (finish & ~error));
      if (hold && !error && !cath && !anod && settle == 4'(HOLD_LAST)) begin
        hold   <= 1'b0;
        arm_c  <= 1'b1;
        arm_a  <= 1'b1;
        rst_n  <= 1'b0;
        settle <= '0;
        smpd_n <= 1'b0;
      end else begin
        // The sampling capacitors track the followers through the hold, so
        // the first sampling of a record does not kick the summing nodes
        // from their power-up charge.
        hold   <= 1'b1;
        arm_c  <= 1'b0;
        arm_a  <= 1'b0;
        rst_n  <= 1'b1;
        settle <= (hold && !error && !cath && !anod) ? settle + 4'd1 : '0;
        smpd_n <= hold & az_p & ~ci_n;
      end
    end else if (sched) begin
      step <= step + 5'd1;
      case (step)
        5'd1: ci_n <= 1'b0;
        5'd2: begin
          smpx_n <= ~order;
          smpd_n <= order;
        end
        5'd3: az_n <= 1'b0;
        5'd4: begin
          ci_n   <= 1'b1;
          az_n   <= 1'b1;
          smpd_n <= 1'b0;
          smpx_n <= 1'b0;
        end
        5'd6: rst_n <= 1'b1;
        default: ;
      endcase
      if (step == 5'(STEP_LAST)) begin
        sched <= 1'b0;
        rst_n <= 1'b0;
        arm_c <= 1'b1;
        arm_a <= 1'b1;
        pair  <= pair + 2'd1;
      end
    end else begin
      // Phases and interphase of a pair
      on_c <= cath & arm_c;
      on_a <= anod & arm_a;
      if (end_c) begin
        done_c <= 1'b1;
        arm_c  <= 1'b0;
      end
      if (end_a) begin
        done_a <= 1'b1;
        arm_a  <= 1'b0;
      end
      if (!cath && !anod)
        len <= '0;
      else if (end_c || end_a)
        len <= 4'd1;
      else
        len <= len + 4'd1;
      gap <= (!cath && !anod && (done_c | end_c | done_a | end_a)) ? gap + 2'd1 : '0;
      if (both_done && !cath && !anod) begin
        sched  <= 1'b1;
        step   <= 5'd1;
        done_c <= 1'b0;
        done_a <= 1'b0;
        len    <= '0;
        gap    <= '0;
      end
    end
  end

  // --- rising-edge strobes --------------------------------------------------

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      az_p      <= 1'b1;
      ars_p     <= 1'b1;
      trf_p     <= 1'b0;
      valid_p   <= 1'b0;
      rst_p     <= 1'b1;
      smp_off_p <= 1'b0;
    end else if (hold) begin
      trf_p     <= 1'b0;
      valid_p   <= strobe;
      rst_p     <= 1'b1;
      smp_off_p <= 1'b0;
      if (!ci_n) begin
        az_p  <= 1'b1;
        ars_p <= 1'b1;
      end
    end else begin
      rst_p     <= 1'b1;
      smp_off_p <= 1'b0;
      if (sched) begin
        case (step)
          5'd2: az_p <= 1'b1;
          5'd3: ars_p <= 1'b0;
          5'd4: begin
            az_p      <= 1'b0;
            smp_off_p <= 1'b1;
          end
          5'd5: trf_p   <= 1'b1;
          5'd6: trf_p   <= 1'b0;
          5'd16: rst_p  <= 1'b0;
          default: ;
        endcase
      end
    end
  end

endmodule
