`timescale 1ns / 1ps

// Bench sequencer for the short runs. It plays a fixed program of converter clocks in place of the controller,
// so a run needs no calibration: the fpn program runs one frame that converts VCAL while the CDS takes a dark
// pixel, then converts the dark level; the power program runs three frames as the controller does, a CDS and a
// conversion each; the convert program converts the converter's input at gain one, one conversion a frame, with
// no CDS. As in the controller, the CDS rests in reset (s1 high) while no pixel is held.
module sequencer #(
    parameter int MODE = 0,  // 0: fpn, 1: power, 2: convert
    parameter int IDLE = 32  // idle clocks on VCAL after reset
) (
    input  logic clk,
    input  logic rst_n,
    output logic amp,
    output logic first,
    output logic s1,
    output logic s2,
    output logic eg_int,
    output logic force_en,
    output logic force_d,
    output logic sel_vcal
);

  logic [7:0] clock;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clock <= 8'd0;
    else if (clock != 8'hff) clock <= clock + 8'd1;

  // a conversion of cycles cycles starting at clock begin
  function automatic logic inside_conversion(input int now, input int begin_at, input int cycles);
    return now >= begin_at && now < begin_at + 2 * cycles;
  endfunction

  int now, cds_start;
  always_comb begin
    now = int'(clock);
    amp = 1'b0;
    first = 1'b0;
    s1 = 1'b0;
    s2 = 1'b0;
    eg_int = 1'b0;
    force_en = 1'b0;
    force_d = 1'b0;
    sel_vcal = 1'b0;

    if (!rst_n) begin
    end else if (now < IDLE) begin
      // idle VCAL steps, an auto-zero in every cycle as the controller idles
      amp = now[0];
      first = 1'b1;
      sel_vcal = 1'b1;
      s1 = 1'b1;
    end else if (MODE == 0) begin
      // one frame that converts VCAL while the CDS takes the dark pixel, then the dark conversion
      cds_start = IDLE;
      s1 = now >= cds_start + 2 && now <= cds_start + 8;
      s2 = now >= cds_start + 13 && now <= cds_start + 20;
      amp = now[0];
      if (inside_conversion(now, cds_start, 10)) begin
        first = now < cds_start + 2;
        sel_vcal = 1'b1;
      end else if (inside_conversion(now, cds_start + 20, 10)) begin
        first = now < cds_start + 22;
      end
    end else if (MODE == 2) begin
      amp = now[0];
      first = (now - IDLE) % 20 < 2;
    end else begin
      // frames of 20 clocks: input sampling in clock 0, S1 in 2 to 8, S2 from 13 to the next clock 0
      if (now < IDLE + 60) begin
        amp = now[0];
        first = (now - IDLE) % 20 < 2;
        s1 = (now - IDLE) % 20 >= 2 && (now - IDLE) % 20 <= 8;
        s2 = (now - IDLE) % 20 >= 13 || (now > IDLE && (now - IDLE) % 20 == 0);
      end
    end
  end

endmodule
