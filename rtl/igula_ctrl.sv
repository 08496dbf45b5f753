`timescale 1ns / 1ps

// Igula column controller. It runs the cyclic converter one clock at a time (a sampling clock, then an
// amplifying clock, per cycle), times the CDS switches around each conversion, and rebuilds each pixel code
// from its signed digits with the stored radix. After reset, and before a calibration that CAL requests, it
// idles the converter on one-cycle VCAL steps, each with its own auto-zero. It then converts VCAL in pairs with
// the first digit forced to 0 and to +1, each conversion after one discarded VCAL cycle, and solves the radix
// from the difference of the tails by fixed-point Newton steps. The tail differences are summed separately over
// the first and the second half of the pairs; a radix outside the window, or a half that strays from the solved
// radix, makes it calibrate again.
module igula_ctrl #(
    parameter int PAIRS = 1024,
    parameter int IDLE_CLOCKS = 64,
    parameter int ATTEMPTS = 3,
    parameter int FRAC = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cal,
    input  logic       eg,
    input  logic       d_hi,
    input  logic       d_lo,
    output logic       amp,
    output logic       first,
    output logic       s1,
    output logic       s2,
    output logic       eg_int,
    output logic       force_en,
    output logic       force_d,
    output logic       sel_vcal,
    output logic [9:0] code,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int PIXEL_CYCLES = 10;
  localparam int CAL_CYCLES = 14;
  localparam int TAIL = CAL_CYCLES - 1;
  localparam int CONVERSIONS = 2 * PAIRS;
  localparam int DIVIDE_CLOCKS = 2;
  localparam int DIVIDE_BITS = FRAC / DIVIDE_CLOCKS;
  localparam int NEWTON_STEPS = 3;
  localparam int WIDE = FRAC + 20;
  localparam int COUNT = $clog2(PAIRS) + 3;
  localparam int IDLE_BITS = $clog2(IDLE_CLOCKS + 1);

  localparam logic [FRAC-1:0] U_START = FRAC'(1 << (FRAC - 1));
  localparam logic [FRAC-1:0] U_LOW = FRAC'(((1 << FRAC) * 10 + 10) / 21);  // 1/2.1
  localparam logic [FRAC-1:0] U_HIGH = FRAC'(((1 << FRAC) * 10) / 19);  // 1/1.9
  // each half within 0.05 % of the solved radix, so the half-sums, PAIRS/2 each, differ by at most 0.1 %
  localparam logic signed [WIDE-1:0] ONE = WIDE'(1 << FRAC);
  localparam logic signed [WIDE-1:0] AGREE = WIDE'((longint'(1) << FRAC) * PAIRS / 2000);

  typedef enum logic [2:0] {
    IDLE_RUN,
    CALIBRATE,
    CAL_TAIL,
    SOLVE,
    READY
  } state_t;

  typedef enum logic [1:0] {
    KIND_IDLE,
    KIND_CAL,
    KIND_PIXEL
  } kind_t;

  typedef enum logic [1:0] {
    HORNER,
    DIVIDE,
    UPDATE,
    CHECK
  } solve_t;

  state_t state;
  solve_t solve_phase;
  kind_t kind;

  logic converting;
  logic [4:0] step;  // clock within the conversion: cycle = step/2 + 1, amplifying when odd
  logic [IDLE_BITS-1:0] idle_count;
  logic [$clog2(CONVERSIONS+1)-1:0] conversion;  // even: d1 forced to 0, odd: to +1
  logic [1:0] attempt;
  logic eg_held;
  logic cal_request, cal_seen;
  logic pixel_pending;  // V_O holds a pixel from a finished CDS

  wire [4:0] cycle = 5'(step >> 1) + 5'd1;
  // an idle conversion is a single VCAL cycle: an input step and one amplifying clock
  wire [4:0] last_step = kind == KIND_CAL ? 5'(CAL_CYCLES * 2 - 1) : kind == KIND_PIXEL ? 5'(PIXEL_CYCLES * 2 - 1) : 5'd1;
  wire conversion_end = converting && step == last_step;
  wire radix_usable = cal_done || cal_fail;

  // Digit capture

  // The digit is taken at the edge that ends the sampling clock, the same value that the hold latches then keep
  // for the decoder. Mid-clock is too early: when the strobe falls there, a comparator that decided close to its
  // threshold can still flip its SR latch, and the hold latch, transparent all through the sampling clock,
  // passes the new value on.
  wire [1:0] digit_sampled = {d_hi, d_lo};

  logic digit_pending;
  logic [3:0] digit_index;
  kind_t digit_kind;
  logic digit_second_half, digit_plus;

  wire signed [1:0] digit = digit_sampled == 2'b10 ? 2'sd1 : digit_sampled == 2'b01 ? -2'sd1 : 2'sd0;

  // Sums of the tail differences da(k) - db(k), k = 2 to 14, over each half of the pairs

  logic signed [COUNT-1:0] tail_sum[2][TAIL];

  // Radix as u = 1/G in unsigned fixed point

  logic [FRAC-1:0] u_radix, u_work;

  // Reconstruction

  logic signed [FRAC+2:0] accumulator;
  logic [FRAC-1:0] weight;
  logic conversion_valid;  // the conversion in flight carries a pixel
  logic digit_valid;

  wire [2*FRAC-1:0] weight_product = weight * u_radix;
  wire [2*FRAC-1:0] radix_square = u_radix * u_radix;

  logic signed [FRAC+2:0] digit_weight, accumulator_next;
  always_comb begin
    digit_weight = $signed({3'b000, digit_index == 4'd1 ? u_radix : weight});
    accumulator_next = digit_index == 4'd1 ? '0 : accumulator;
    if (digit == 2'sd1) accumulator_next = accumulator_next + digit_weight;
    else if (digit == -2'sd1) accumulator_next = accumulator_next - digit_weight;
  end

  // code = round(512 (1 + sum d(k) u^k)), clipped
  wire signed [WIDE-1:0] accumulator_wide = WIDE'(accumulator_next);
  wire signed [WIDE-1:0] code_scaled = (WIDE'(512) <<< FRAC) + (accumulator_wide <<< 9) + (ONE >>> 1);
  wire signed [12:0] code_rounded = 13'(code_scaled >>> FRAC);
  wire [9:0] code_clipped = code_rounded < 0 ? 10'd0 : code_rounded > 13'sd1023 ? 10'd1023 : code_rounded[9:0];

  // Newton solve on f(u) = u P(u) - PAIRS with P(u) = sum D(j+2) u^j, D the summed tail differences

  logic [3:0] horner_index;
  logic [1:0] newton_step;
  logic [2:0] divide_count;
  logic signed [WIDE-1:0] horner_p, horner_q;
  logic signed [WIDE-1:0] half_p[2];
  logic signed [WIDE-1:0] f_value, f_slope;
  logic [WIDE-1:0] remainder, divisor;
  logic [FRAC-1:0] quotient;
  logic step_negative;
  logic pairs_agree;

  function automatic logic signed [WIDE-1:0] times_u(input logic signed [WIDE-1:0] value, input logic [FRAC-1:0] u);
    logic signed [WIDE+FRAC:0] product;
    product = value * $signed({1'b0, u});
    return WIDE'(product >>> FRAC);
  endfunction

  // two tail digits a clock; index TAIL pads the top with a zero
  function automatic logic signed [WIDE-1:0] difference(input int half, input logic [3:0] index);
    if (index >= 4'(TAIL)) return '0;
    return WIDE'(tail_sum[half][index]) <<< FRAC;
  endfunction

  logic signed [WIDE-1:0] p_middle, q_middle, p_next, q_next;
  logic signed [WIDE-1:0] half_middle, half_next[2];
  always_comb begin
    q_middle = times_u(horner_q, u_work) + horner_p;
    p_middle = times_u(horner_p, u_work) + difference(0, horner_index) + difference(1, horner_index);
    q_next = times_u(q_middle, u_work) + p_middle;
    p_next = times_u(p_middle, u_work) + difference(0, horner_index - 4'd1) + difference(1, horner_index - 4'd1);
    for (int half = 0; half < 2; half++) begin
      half_middle = times_u(half_p[half], u_work) + difference(half, horner_index);
      half_next[half] = times_u(half_middle, u_work) + difference(half, horner_index - 4'd1);
    end
  end

  logic [WIDE-1:0] remainder_next;
  logic [FRAC-1:0] quotient_next;
  always_comb begin
    remainder_next = remainder;
    quotient_next = quotient;
    for (int bit_index = 0; bit_index < DIVIDE_BITS; bit_index++) begin
      remainder_next = remainder_next << 1;
      quotient_next = quotient_next << 1;
      if (remainder_next >= divisor) begin
        remainder_next = remainder_next - divisor;
        quotient_next[0] = 1'b1;
      end
    end
  end

  wire signed [WIDE-1:0] half_gap = times_u(half_p[0], u_work) - times_u(half_p[1], u_work);

  wire signed [WIDE-1:0] u_signed = WIDE'(u_work);
  wire signed [WIDE-1:0] quotient_signed = $signed(WIDE'(quotient));
  wire signed [WIDE-1:0] u_stepped = step_negative ? u_signed + quotient_signed : u_signed - quotient_signed;
  wire radix_in_window = u_work > U_LOW && u_work < U_HIGH;

  // Sequencer

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE_RUN;
      kind <= KIND_IDLE;
      converting <= 1'b0;
      step <= 5'd0;
      idle_count <= '0;
      conversion <= '0;
      attempt <= 2'd0;
      eg_held <= 1'b0;
      cal_request <= 1'b0;
      cal_seen <= 1'b0;
      pixel_pending <= 1'b0;
      s1 <= 1'b1;
      s2 <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      u_radix <= U_START;
      u_work <= U_START;
      digit_pending <= 1'b0;
      digit_index <= 4'd0;
      digit_kind <= KIND_IDLE;
      digit_second_half <= 1'b0;
      digit_plus <= 1'b0;
      accumulator <= '0;
      weight <= '0;
      conversion_valid <= 1'b0;
      digit_valid <= 1'b0;
      code <= 10'd0;
      valid <= 1'b0;
      solve_phase <= HORNER;
      horner_index <= 4'(TAIL);
      newton_step <= 2'd0;
      divide_count <= 3'd0;
      horner_p <= '0;
      horner_q <= '0;
      f_value <= '0;
      f_slope <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      step_negative <= 1'b0;
      pairs_agree <= 1'b0;
      for (int half = 0; half < 2; half++) begin
        half_p[half] <= '0;
        for (int k = 0; k < TAIL; k++) tail_sum[half][k] <= '0;
      end
    end else begin
      valid <= 1'b0;

      // a CAL request waits for the end of any conversion
      cal_seen <= cal;
      if (cal && !cal_seen) cal_request <= 1'b1;

      // digit bookkeeping: set at the start of a sampling clock, used at its end
      digit_pending <= converting && step[0];
      if (converting && step[0]) begin
        digit_index <= 4'(cycle);
        digit_kind <= kind;
        digit_valid <= conversion_valid;
        digit_second_half <= conversion >= CONVERSIONS / 2;
        digit_plus <= conversion[0];
      end

      if (digit_pending) begin
        if (digit_kind == KIND_CAL && digit_index >= 4'd2)
          tail_sum[digit_second_half][digit_index-2] <= digit_plus ? tail_sum[digit_second_half][digit_index-2] - COUNT'(digit)
                                                                   : tail_sum[digit_second_half][digit_index-2] + COUNT'(digit);
        if (digit_kind == KIND_PIXEL) begin
          accumulator <= accumulator_next;
          weight <= digit_index == 4'd1 ? FRAC'(radix_square >> FRAC) : FRAC'(weight_product >> FRAC);
          if (digit_index == 4'(PIXEL_CYCLES)) begin
            code <= code_clipped;
            valid <= digit_valid;
          end
        end
      end

      // conversion steps
      if (converting) step <= conversion_end ? 5'd0 : step + 5'd1;

      // CDS switches of a pixel frame; S2 holds V_O until the next input sampling ends
      // Outside pixel frames the CDS rests in reset unless V_O holds a pixel. A CDS left in hold since power-up
      // rails V_O, and its first reset then samples a gain-boost node that is still recovering.
      if (converting && kind == KIND_PIXEL) begin
        s1 <= step >= 5'd1 && step < 5'd8;
        if (step == 5'd0) s2 <= 1'b0;
        if (step == 5'd12) s2 <= 1'b1;
        if (step == 5'd19) pixel_pending <= 1'b1;
      end else begin
        s1 <= !pixel_pending;
      end

      case (state)
        IDLE_RUN: begin
          // The common mode of the floating C_AZ pair is refreshed only by an auto-zero, so the idle auto-zeros
          // in every cycle while the loops settle.
          converting <= 1'b1;
          if (converting) idle_count <= idle_count + 1'b1;
          if (conversion_end && idle_count >= IDLE_BITS'(IDLE_CLOCKS - 1)) begin
            state <= CALIBRATE;
            for (int half = 0; half < 2; half++) for (int k = 0; k < TAIL; k++) tail_sum[half][k] <= '0;
            kind <= KIND_IDLE;
            step <= 5'd0;
            conversion <= '0;
          end
        end

        // each calibration conversion follows a discarded VCAL cycle, so its auto-zero starts from +VR/4
        CALIBRATE:
        if (conversion_end) begin
          if (kind == KIND_IDLE) begin
            kind <= KIND_CAL;
          end else if (conversion == CONVERSIONS - 1) begin
            converting <= 1'b0;
            kind <= KIND_IDLE;
            state <= CAL_TAIL;
          end else begin
            kind <= KIND_IDLE;
            conversion <= conversion + 1'b1;
          end
        end

        CAL_TAIL: begin
          // the last digit is taken in this clock
          state <= SOLVE;
          solve_phase <= HORNER;
          horner_index <= 4'(TAIL);
          newton_step <= 2'd0;
          u_work <= U_START;
          horner_p <= '0;
          horner_q <= '0;
          for (int half = 0; half < 2; half++) half_p[half] <= '0;
        end

        SOLVE:
        case (solve_phase)
          HORNER: begin
            horner_q <= q_next;
            horner_p <= p_next;
            for (int half = 0; half < 2; half++) half_p[half] <= half_next[half];
            if (horner_index == 4'd1) solve_phase <= DIVIDE;
            else horner_index <= horner_index - 4'd2;
            divide_count <= 3'd0;
          end

          DIVIDE: begin
            if (divide_count == 3'd0) begin
              f_value <= times_u(horner_p, u_work) - WIDE'(PAIRS) * ONE;
              f_slope <= horner_p + times_u(horner_q, u_work);
              remainder <= '0;
              quotient <= '0;
              divide_count <= 3'd1;
            end else if (divide_count == 3'd1) begin
              step_negative <= f_value < 0;
              remainder <= f_value < 0 ? -f_value : f_value;
              divisor <= f_slope;
              divide_count <= 3'd2;
              if (f_slope <= 0 || (f_value < 0 ? -f_value : f_value) >= f_slope) begin
                // a slope this poor means the digits are not a calibration record
                solve_phase <= CHECK;
                u_work <= '0;
              end
            end else begin
              remainder <= remainder_next;
              quotient <= quotient_next;
              if (divide_count == 3'(DIVIDE_CLOCKS + 1)) solve_phase <= UPDATE;
              divide_count <= divide_count + 3'd1;
            end
          end

          UPDATE: begin
            u_work <= u_stepped < 0 ? '0 : u_stepped >= ONE ? '1 : FRAC'(u_stepped);
            if (newton_step == 2'(NEWTON_STEPS - 1)) begin
              solve_phase <= CHECK;
              pairs_agree <= (half_gap < 0 ? -half_gap : half_gap) <= AGREE;
            end else begin
              newton_step <= newton_step + 2'd1;
              solve_phase <= HORNER;
              horner_index <= 4'(TAIL);
              horner_p <= '0;
              horner_q <= '0;
              for (int half = 0; half < 2; half++) half_p[half] <= '0;
            end
          end

          CHECK: begin
            if (radix_in_window && pairs_agree) begin
              u_radix <= u_work;
              cal_done <= 1'b1;
              cal_fail <= 1'b0;
              state <= READY;
            end else if (attempt == 2'(ATTEMPTS - 1)) begin
              cal_fail <= 1'b1;
              state <= READY;
            end else begin
              attempt <= attempt + 2'd1;
              state <= CALIBRATE;
              for (int half = 0; half < 2; half++) for (int k = 0; k < TAIL; k++) tail_sum[half][k] <= '0;
              kind <= KIND_IDLE;
              converting <= 1'b1;
              step <= 5'd0;
              conversion <= '0;
            end
          end
        endcase

        READY:
        if (!converting || conversion_end) begin
          if (cal_request || (cal && !cal_seen)) begin
            cal_request <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            attempt <= 2'd0;
            pixel_pending <= 1'b0;
            s2 <= 1'b0;
            state <= IDLE_RUN;
            idle_count <= '0;
            kind <= KIND_IDLE;
            converting <= 1'b1;
            step <= 5'd0;
          end else if (start && radix_usable) begin
            kind <= KIND_PIXEL;
            converting <= 1'b1;
            step <= 5'd0;
            eg_held <= eg;
            conversion_valid <= pixel_pending || (kind == KIND_PIXEL && conversion_end);
            pixel_pending <= 1'b0;
          end else begin
            converting <= 1'b0;
            kind <= KIND_IDLE;
          end
        end
      endcase
    end
  end

  // Outputs

  always_comb begin
    amp = converting && step[0];
    first = converting && step < 5'd2;
    // A frame with no pixel held converts VCAL instead: V_O of an idle CDS sits near ground, far below the range,
    // and the overloaded residue would still be leaving its mark on the next conversion.
    sel_vcal = converting && (kind != KIND_PIXEL || !conversion_valid);
    eg_int = converting && kind == KIND_PIXEL && eg_held;
    force_en = converting && kind == KIND_CAL && cycle == 5'd2;
    force_d = force_en && conversion[0];
  end

endmodule
