// ----------------------------------------------------------------------------
// fanif_seq.sv : production test sequencer for fanif
// ----------------------------------------------------------------------------
module fanif_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  adc_code,
  output logic        sel_lb,
  output logic        test_en,
  output logic        gain_hi,
  output logic        stim_en,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [6:0]  step_pass,
  output logic [13:0] step_code
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  // Units are codes of the tester's 10-bit ADC (0.5 V to 4.5 V, 3.906 mV) and
  // cycles of the 80 MHz sample clock. The tester's tone is 20 MHz, 0.25 V
  // peak at its 50 ohm source.

  // Control waits
  localparam int WAIT_CTRL    = 64;         // 0.8 us after each test_en or sel_lb move
  localparam int WAIT_SETTLE  = 256;        // 3.2 us, ten times the slowest band switch-over (325 ns)

  // Samples a step. At 660 gain samples, one hundredth of an isolation
  // step's, the two steps' I^2 + Q^2 are equal when the isolation tone is
  // 40 dB lower. The gain steps take 16 times as many, so that the ratio of
  // the two low-band gain steps is resolved to about 0.04 dB rms, and their
  // I^2 + Q^2 is shifted right by 8 bits to give the isolation limit.
  localparam int GAIN_SAMPLES = 10_560;     // tone amplitude noise 0.014 LSB rms
  localparam int ISO_SAMPLES  = 66_000;     // tone amplitude noise 0.0057 LSB rms
  localparam int DC_SAMPLES   = 1024;
  localparam int ISO_SHIFT    = 8;

  // Gain windows as I^2 + Q^2 over GAIN_SAMPLES, (5280 * A)^2 for a tone of
  // A LSB peak. At every crossing of 3.0 and 5.0 V with -40 and 85 C for tt,
  // ss and ff devices the test-mode gain reads 13.13 to 15.28 dB at 14 dB and
  // 18.43 to 21.49 dB at 20 dB (make tester, extracted selector). With 0.3 dB
  // each side for mismatch and the injector ratio 0.01021 that gives 2.86 to
  // 3.93 LSB and 5.27 to 8.03 LSB, and each side keeps 0.07 LSB of margin,
  // five times the accumulation's noise.
  localparam logic [32:0] GAIN_LO   = 33'd217_008_253;    // (5280 * 2.79)^2
  localparam logic [32:0] GAIN_HI   = 33'd448_287_460;    // (5280 * 4.01)^2
  localparam logic [32:0] GAIN20_LO = 33'd753_831_936;    // (5280 * 5.20)^2
  localparam logic [32:0] GAIN20_HI = 33'd1_833_620_913;  // (5280 * 8.11)^2

  // Gain ratio window. The 20 dB power times 1024 must lie between the 14 dB
  // power times these, so the step must lie between 4.98 and 6.45 dB. Over
  // the same crossings the test-mode step reads 5.30 to 6.21 dB, and each
  // side adds 0.07 dB for mismatch and five times the check's noise at the
  // windows' edge tones (0.049 dB rms low, 0.034 dB rms high). Both powers
  // lose their low 14 bits first, which moves the ratio by 0.0004 dB at most
  // inside the 14 dB window.
  localparam logic [12:0] RATIO_LO    = 13'd3225;
  localparam logic [12:0] RATIO_HI    = 13'd4516;
  localparam int          RATIO_SHIFT = 14;

  // Output DC window as a sum of DC_SAMPLES codes. With the low band selected
  // the level spans 0.955 V (ss, 3.0 V, 85 C) to 3.175 V (ff, 5.0 V, -40 C)
  // over the same crossings and 20 mismatch samples at each, mean codes 117
  // to 685, and the window adds 17 and 45 codes of margin.
  localparam logic [32:0] DC_LO     = 33'(100 * DC_SAMPLES);
  localparam logic [32:0] DC_HI     = 33'(730 * DC_SAMPLES);

  // --------------------------------------------------------------------------
  // Steps
  // --------------------------------------------------------------------------
  // The ratio check measures nothing. It compares the two low-band gain
  // steps once the 20 dB step is judged.
  localparam logic [2:0] STEP_GAIN_LB   = 3'd0;
  localparam logic [2:0] STEP_GAIN_HB   = 3'd1;
  localparam logic [2:0] STEP_ISO_LB    = 3'd2;
  localparam logic [2:0] STEP_ISO_HB    = 3'd3;
  localparam logic [2:0] STEP_DC        = 3'd4;
  localparam logic [2:0] STEP_GAIN20_LB = 3'd5;
  localparam logic [2:0] STEP_RATIO     = 3'd6;

  localparam logic [1:0] CODE_PASS    = 2'd0;
  localparam logic [1:0] CODE_LOW     = 2'd1;
  localparam logic [1:0] CODE_HIGH    = 2'd2;
  localparam logic [1:0] CODE_RAIL    = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    TEST_LOW,
    LATCH_BAND,
    TEST_HIGH,
    MOVE_BAND,
    ACCUMULATE,
    FLUSH,
    MAGNITUDE,
    SQUARE,
    COMPARE,
    JUDGE,
    RATIO_LOW,
    RATIO_HIGH,
    RATIO_JUDGE,
    FINISH
  } state_t;

  state_t      state;
  logic [2:0]  step;
  logic [8:0]  wait_count;
  logic [16:0] sample_count;
  logic [1:0]  phase;
  logic [9:0]  code;
  logic        rail;

  // Band latched into the injector, band selected while measuring
  logic        latch_lb, measure_lb, tone_on, high_gain, is_iso;
  logic [16:0] samples;

  always_comb begin
    latch_lb   = 1'b1;
    measure_lb = 1'b1;
    tone_on    = 1'b1;
    high_gain  = 1'b0;
    is_iso     = 1'b0;
    samples    = 17'(GAIN_SAMPLES);
    case (step)
      STEP_GAIN_LB:   begin latch_lb = 1'b1; measure_lb = 1'b1; end
      STEP_GAIN_HB:   begin latch_lb = 1'b0; measure_lb = 1'b0; end
      STEP_ISO_LB:    begin latch_lb = 1'b1; measure_lb = 1'b0; is_iso = 1'b1; samples = 17'(ISO_SAMPLES); end
      STEP_ISO_HB:    begin latch_lb = 1'b0; measure_lb = 1'b1; is_iso = 1'b1; samples = 17'(ISO_SAMPLES); end
      STEP_GAIN20_LB: begin latch_lb = 1'b1; measure_lb = 1'b1; high_gain = 1'b1; end
      default:        begin tone_on = 1'b0; samples = 17'(DC_SAMPLES); end
    endcase
  end

  // --------------------------------------------------------------------------
  // Accumulators
  // --------------------------------------------------------------------------
  // At a quarter of the clock the samples of one tone period are I, Q, -I and
  // -Q, so the output DC cancels over every whole period. The DC step sums
  // every sample into I.
  //
  // Widths follow the longest sums. An isolation step adds or subtracts up to
  // 1023 into I and into Q 33,000 times each, which takes 26 bits with sign.
  // Each accumulator is a 16-bit low part and a signed 10-bit high part that
  // takes the low part's carry or borrow one cycle later. The low part is
  // also the magnitude, saturated at 65,535, which is a 12.4 LSB tone in a
  // gain step, 3.7 dB above the 20 dB window. Two such squares sum to 33
  // bits.
  logic [15:0] i_low, q_low;
  logic [9:0]  i_high, q_high;
  logic        i_carry, q_carry, i_borrow, q_borrow;
  logic        to_i, to_q, subtract;
  logic [16:0] i_sum, q_sum;
  logic [15:0] operand;

  always_comb begin
    to_i     = step == STEP_DC || phase == 2'd0 || phase == 2'd2;
    to_q     = step != STEP_DC && (phase == 2'd1 || phase == 2'd3);
    subtract = step != STEP_DC && (phase == 2'd2 || phase == 2'd3);
    operand  = subtract ? ~{6'b0, code} : {6'b0, code};
    i_sum    = 17'(({1'b0, i_low, 1'b1} + {1'b0, operand, subtract}) >> 1);
    q_sum    = 17'(({1'b0, q_low, 1'b1} + {1'b0, operand, subtract}) >> 1);
  end

  localparam logic [15:0] MAG_MAX = 16'hffff;

  function automatic logic [15:0] magnitude(input logic [9:0] high, input logic [15:0] low);
    if (high == '0)
      return low;
    else if (high == '1 && low != '0)
      return 16'(~low + 1'b1);
    else
      return MAG_MAX;
  endfunction

  // --------------------------------------------------------------------------
  // I^2 + Q^2
  // --------------------------------------------------------------------------
  // One multiplier bit takes two cycles, the low 17 and the high 16 bits of
  // the addition. The multiplicand moves up by 15 bits at most.
  logic [30:0] mul_a;
  logic [15:0] mul_b;
  logic [15:0] mag_q;
  logic [16:0] power_low;
  logic [15:0] power_high;
  logic        power_carry, half, second;

  // The comparison is split at the same bit, one cycle for the halves and one
  // to combine them.
  logic [32:0] upper, lower, power, reference;
  logic        high_above, high_equal_upper, low_above;
  logic        high_below, high_equal_lower, low_below;
  logic        above, below;

  // Isolation limits, each band's gain power held inside the 14 dB window and
  // shifted to the 660-sample scale
  logic [20:0] ref_lb, ref_hb;

  assign power     = {power_high, power_low};
  assign reference = 33'(step == STEP_ISO_LB ? ref_lb : ref_hb);
  assign above     = high_above || (high_equal_upper && low_above);
  assign below     = high_below || (high_equal_lower && low_below);

  always_comb begin
    if (step == STEP_DC) begin
      lower = DC_LO;
      upper = DC_HI;
    end else if (is_iso) begin
      lower = '0;
      upper = reference;
    end else if (high_gain) begin
      lower = GAIN20_LO;
      upper = GAIN20_HI;
    end else begin
      lower = GAIN_LO;
      upper = GAIN_HI;
    end
  end

  // --------------------------------------------------------------------------
  // Gain ratio
  // --------------------------------------------------------------------------
  // With P14 and P20 the truncated powers of the 14 dB and 20 dB low-band
  // steps (19 bits each), 1024 * P20 - 3225 * P14 is formed with one shifted
  // subtraction a cycle, and then 1291 * P14 more is taken off to reach
  // 4516 * P14. The ratio is low if the first difference is negative and
  // high if the second is positive. The difference takes 33 bits with sign.
  logic [18:0] power14;
  logic [32:0] ratio;
  logic        ratio_below, ratio_above, ratio_rail;

  assign ratio_above = !ratio[32] && ratio != '0;
  assign ratio_rail  = step_code[2*STEP_GAIN_LB +: 2] == CODE_RAIL || step_code[2*STEP_GAIN20_LB +: 2] == CODE_RAIL;

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  logic [1:0] verdict, ratio_verdict;
  logic [32:0] clamped;

  always_comb begin
    if (rail)
      verdict = CODE_RAIL;
    else if (below)
      verdict = CODE_LOW;
    else if (above)
      verdict = CODE_HIGH;
    else
      verdict = CODE_PASS;

    clamped = below ? GAIN_LO : above ? GAIN_HI : power;

    if (ratio_rail)
      ratio_verdict = CODE_RAIL;
    else if (ratio_below)
      ratio_verdict = CODE_LOW;
    else if (ratio_above)
      ratio_verdict = CODE_HIGH;
    else
      ratio_verdict = CODE_PASS;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      step             <= STEP_GAIN_LB;
      wait_count       <= '0;
      sample_count     <= '0;
      phase            <= '0;
      code             <= '0;
      rail             <= 1'b0;
      i_low            <= '0;
      q_low            <= '0;
      i_high           <= '0;
      q_high           <= '0;
      i_carry          <= 1'b0;
      q_carry          <= 1'b0;
      i_borrow         <= 1'b0;
      q_borrow         <= 1'b0;
      mul_a            <= '0;
      mul_b            <= '0;
      mag_q            <= '0;
      power_low        <= '0;
      power_high       <= '0;
      power_carry      <= 1'b0;
      half             <= 1'b0;
      second           <= 1'b0;
      high_above       <= 1'b0;
      high_equal_upper <= 1'b0;
      low_above        <= 1'b0;
      high_below       <= 1'b0;
      high_equal_lower <= 1'b0;
      low_below        <= 1'b0;
      ref_lb           <= '0;
      ref_hb           <= '0;
      power14          <= '0;
      ratio            <= '0;
      ratio_below      <= 1'b0;
      sel_lb           <= 1'b1;
      test_en          <= 1'b0;
      gain_hi          <= 1'b0;
      stim_en          <= 1'b0;
      busy             <= 1'b0;
      done             <= 1'b0;
      pass             <= 1'b0;
      step_pass        <= '0;
      step_code        <= '0;
    end else begin
      code <= adc_code;

      // High parts take the last cycle's carry or borrow in every state
      i_high   <= i_high + {{9{i_borrow && !i_carry}}, i_carry ^ i_borrow};
      q_high   <= q_high + {{9{q_borrow && !q_carry}}, q_carry ^ q_borrow};
      i_carry  <= 1'b0;
      q_carry  <= 1'b0;
      i_borrow <= 1'b0;
      q_borrow <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state      <= TEST_LOW;
            step       <= STEP_GAIN_LB;
            busy       <= 1'b1;
            done       <= 1'b0;
            pass       <= 1'b0;
            step_pass  <= '0;
            step_code  <= '0;
            wait_count <= 9'(WAIT_CTRL);
          end
        end

        // test_en low before sel_lb moves, so the latch follows sel_lb. The
        // gain setting changes here too, ahead of the settling waits.
        TEST_LOW: begin
          test_en <= 1'b0;
          stim_en <= tone_on;
          gain_hi <= high_gain;
          if (wait_count == 0) begin
            state      <= LATCH_BAND;
            wait_count <= 9'(WAIT_CTRL);
          end else
            wait_count <= wait_count - 1'b1;
        end

        LATCH_BAND: begin
          sel_lb <= latch_lb;
          if (wait_count == 0) begin
            state      <= TEST_HIGH;
            wait_count <= 9'(WAIT_CTRL);
          end else
            wait_count <= wait_count - 1'b1;
        end

        // Rising test_en latches the band into the injector enables
        TEST_HIGH: begin
          test_en <= tone_on;
          if (wait_count == 0) begin
            state      <= MOVE_BAND;
            wait_count <= 9'(WAIT_SETTLE);
          end else
            wait_count <= wait_count - 1'b1;
        end

        MOVE_BAND: begin
          sel_lb <= measure_lb;
          if (wait_count == 0) begin
            state        <= ACCUMULATE;
            sample_count <= samples;
            phase        <= '0;
            rail         <= 1'b0;
            i_low        <= '0;
            q_low        <= '0;
            i_high       <= '0;
            q_high       <= '0;
          end else
            wait_count <= wait_count - 1'b1;
        end

        ACCUMULATE: begin
          if (code == '0 || code == '1)
            rail <= 1'b1;
          if (to_i) begin
            i_low    <= i_sum[15:0];
            i_carry  <= i_sum[16];
            i_borrow <= subtract;
          end
          if (to_q) begin
            q_low    <= q_sum[15:0];
            q_carry  <= q_sum[16];
            q_borrow <= subtract;
          end
          phase        <= phase + 1'b1;
          sample_count <= sample_count - 1'b1;
          if (sample_count == 17'd1)
            state <= FLUSH;
        end

        FLUSH:
          state <= MAGNITUDE;

        // The DC step's sum goes straight to the comparison
        MAGNITUDE: begin
          mul_a       <= 31'(magnitude(i_high, i_low));
          mul_b       <= magnitude(i_high, i_low);
          mag_q       <= magnitude(q_high, q_low);
          power_carry <= 1'b0;
          half        <= 1'b0;
          second      <= 1'b0;
          if (step == STEP_DC) begin
            {power_high, power_low} <= 33'({i_high, i_low});
            state                   <= COMPARE;
          end else begin
            power_low  <= '0;
            power_high <= '0;
            state      <= SQUARE;
          end
        end

        SQUARE: begin
          if (mul_b == '0) begin
            if (second)
              state <= COMPARE;
            else begin
              mul_a  <= 31'(mag_q);
              mul_b  <= mag_q;
              second <= 1'b1;
            end
          end else if (!half) begin
            if (mul_b[0])
              {power_carry, power_low} <= {1'b0, power_low} + {1'b0, mul_a[16:0]};
            else
              power_carry <= 1'b0;
            half <= 1'b1;
          end else begin
            if (mul_b[0])
              power_high <= 16'(({power_high, 1'b1} + {2'b00, mul_a[30:17], power_carry}) >> 1);
            mul_a <= mul_a << 1;
            mul_b <= mul_b >> 1;
            half  <= 1'b0;
          end
        end

        COMPARE: begin
          high_above       <= power[32:17] > upper[32:17];
          high_equal_upper <= power[32:17] == upper[32:17];
          low_above        <= power[16:0] > upper[16:0];
          high_below       <= power[32:17] < lower[32:17];
          high_equal_lower <= power[32:17] == lower[32:17];
          low_below        <= power[16:0] < lower[16:0];
          state            <= JUDGE;
        end

        // A gain step keeps its I^2 + Q^2, held inside the gain window, as
        // its band's isolation limit, so a failed gain step still leaves a
        // defined limit.
        JUDGE: begin
          step_code[2*step +: 2] <= verdict;
          step_pass[step]        <= verdict == CODE_PASS;
          if (step == STEP_GAIN_LB) begin
            ref_lb  <= 21'(clamped >> ISO_SHIFT);
            power14 <= power[32:RATIO_SHIFT];
          end
          if (step == STEP_GAIN_HB)
            ref_hb <= 21'(clamped >> ISO_SHIFT);
          if (step == STEP_GAIN20_LB) begin
            ratio <= {4'b0, power[32:RATIO_SHIFT], 10'b0};
            mul_a <= 31'(power14);
            mul_b <= 16'(RATIO_LO);
            state <= RATIO_LOW;
          end else begin
            step       <= step + 1'b1;
            state      <= TEST_LOW;
            wait_count <= 9'(WAIT_CTRL);
          end
        end

        RATIO_LOW: begin
          if (mul_b == '0) begin
            ratio_below <= ratio[32];
            mul_a       <= 31'(power14);
            mul_b       <= 16'(RATIO_HI - RATIO_LO);
            state       <= RATIO_HIGH;
          end else begin
            if (mul_b[0])
              ratio <= ratio - 33'(mul_a);
            mul_a <= mul_a << 1;
            mul_b <= mul_b >> 1;
          end
        end

        RATIO_HIGH: begin
          if (mul_b == '0)
            state <= RATIO_JUDGE;
          else begin
            if (mul_b[0])
              ratio <= ratio - 33'(mul_a);
            mul_a <= mul_a << 1;
            mul_b <= mul_b >> 1;
          end
        end

        RATIO_JUDGE: begin
          step_code[2*STEP_RATIO +: 2] <= ratio_verdict;
          step_pass[STEP_RATIO]        <= ratio_verdict == CODE_PASS;
          state                        <= FINISH;
        end

        FINISH: begin
          test_en <= 1'b0;
          stim_en <= 1'b0;
          gain_hi <= 1'b0;
          busy    <= 1'b0;
          done    <= 1'b1;
          pass    <= &step_pass;
          state   <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
