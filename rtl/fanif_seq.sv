// ----------------------------------------------------------------------------
// fanif_seq.sv : production test sequencer for fanif
// ----------------------------------------------------------------------------
module fanif_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] adc_code,
  output logic       sel_lb,
  output logic       test_en,
  output logic       stim_en,
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic [4:0] step_pass,
  output logic [9:0] step_code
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

  // Samples a step. The isolation steps take exactly 100 times the gain
  // steps' samples, so their I^2 + Q^2 equals the gain step's when their tone
  // is 40 dB lower and the isolation limit needs no multiply.
  localparam int GAIN_SAMPLES = 660;        // tone amplitude noise 0.057 LSB rms
  localparam int ISO_SAMPLES  = 66_000;     // tone amplitude noise 0.0057 LSB rms
  localparam int DC_SAMPLES   = 1024;

  // Gain window as I^2 + Q^2 over GAIN_SAMPLES, (330 * A)^2 for a tone of A
  // LSB peak. Test-mode gain 12.80 to 15.04 dB (five corners and 0.3 dB for
  // mismatch) with the injector ratio 0.01021 gives 2.85 to 3.69 LSB. Each
  // side is widened by 0.29 LSB, five times the accumulation's noise.
  localparam int GAIN_LO      = 713_700;    // (330 * 2.56)^2
  localparam int GAIN_HI      = 1_725_000;  // (330 * 3.98)^2

  // Output DC window as a sum of DC_SAMPLES codes. The level spans 0.985 V
  // (ss_hot) to 3.25 V (ff_cold) over corners and 20 mismatch samples, mean
  // codes 124 to 704, and the window adds 24 and 26 codes of margin.
  localparam int DC_LO        = 100 * DC_SAMPLES;
  localparam int DC_HI        = 730 * DC_SAMPLES;

  // --------------------------------------------------------------------------
  // Steps
  // --------------------------------------------------------------------------
  localparam logic [2:0] STEP_GAIN_LB = 3'd0;
  localparam logic [2:0] STEP_GAIN_HB = 3'd1;
  localparam logic [2:0] STEP_ISO_LB  = 3'd2;
  localparam logic [2:0] STEP_ISO_HB  = 3'd3;
  localparam logic [2:0] STEP_DC      = 3'd4;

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
  logic        latch_lb, measure_lb, tone_on, is_iso;
  logic [16:0] samples;

  always_comb begin
    latch_lb   = 1'b1;
    measure_lb = 1'b1;
    tone_on    = 1'b1;
    is_iso     = 1'b0;
    samples    = 17'(GAIN_SAMPLES);
    case (step)
      STEP_GAIN_LB: begin latch_lb = 1'b1; measure_lb = 1'b1; end
      STEP_GAIN_HB: begin latch_lb = 1'b0; measure_lb = 1'b0; end
      STEP_ISO_LB:  begin latch_lb = 1'b1; measure_lb = 1'b0; is_iso = 1'b1; samples = 17'(ISO_SAMPLES); end
      STEP_ISO_HB:  begin latch_lb = 1'b0; measure_lb = 1'b1; is_iso = 1'b1; samples = 17'(ISO_SAMPLES); end
      default:      begin tone_on = 1'b0; samples = 17'(DC_SAMPLES); end
    endcase
  end

  // --------------------------------------------------------------------------
  // Accumulators
  // --------------------------------------------------------------------------
  // At a quarter of the clock the samples of one tone period are I, Q, -I and
  // -Q, so the output DC cancels over every whole period. The DC step sums
  // every sample into I. Each accumulator is a 12-bit low part and a signed
  // high part that takes the low part's carry or borrow one cycle later, so
  // no carry runs through more than 15 bits in a cycle.
  logic [11:0] i_low, q_low;
  logic [14:0] i_high, q_high;
  logic        i_carry, q_carry, i_borrow, q_borrow;
  logic        to_i, to_q, subtract;
  logic [12:0] i_sum, q_sum;
  logic [11:0] operand;

  always_comb begin
    to_i     = step == STEP_DC || phase == 2'd0 || phase == 2'd2;
    to_q     = step != STEP_DC && (phase == 2'd1 || phase == 2'd3);
    subtract = step != STEP_DC && (phase == 2'd2 || phase == 2'd3);
    operand  = subtract ? ~{2'b00, code} : {2'b00, code};
    i_sum    = 13'(({1'b0, i_low, 1'b1} + {1'b0, operand, subtract}) >> 1);
    q_sum    = 13'(({1'b0, q_low, 1'b1} + {1'b0, operand, subtract}) >> 1);
  end

  // Magnitudes saturate at 4095, which is above every window: 12.4 LSB of
  // tone in a gain step, and 10 dB above the highest isolation limit.
  localparam logic [11:0] MAG_MAX = 12'hfff;

  function automatic logic [11:0] magnitude(input logic [14:0] high, input logic [11:0] low);
    if (high == '0)
      return low;
    else if (high == '1 && low != '0)
      return 12'(~low + 1'b1);
    else
      return MAG_MAX;
  endfunction

  // --------------------------------------------------------------------------
  // I^2 + Q^2
  // --------------------------------------------------------------------------
  // One multiplier bit takes two cycles, the low and the high half of the
  // addition.
  logic [23:0] mul_a;
  logic [11:0] mul_b;
  logic [11:0] mag_q;
  logic [12:0] power_low;
  logic [11:0] power_high;
  logic        power_carry, half, second;

  // The comparison is split at the same bit, one cycle for the halves and one
  // to combine them.
  logic [24:0] upper, lower;
  logic        high_above, high_equal_upper, low_above;
  logic        high_below, high_equal_lower, low_below;
  logic        above, below;
  logic [24:0] power, ref_lb, ref_hb, reference;

  assign power     = {power_high, power_low};
  assign reference = step == STEP_ISO_LB ? ref_lb : ref_hb;
  assign above     = high_above || (high_equal_upper && low_above);
  assign below     = high_below || (high_equal_lower && low_below);

  always_comb begin
    if (step == STEP_DC) begin
      lower = 25'(DC_LO);
      upper = 25'(DC_HI);
    end else if (is_iso) begin
      lower = '0;
      upper = reference;
    end else begin
      lower = 25'(GAIN_LO);
      upper = 25'(GAIN_HI);
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  logic [1:0] verdict;

  always_comb begin
    if (rail)
      verdict = CODE_RAIL;
    else if (below)
      verdict = CODE_LOW;
    else if (above)
      verdict = CODE_HIGH;
    else
      verdict = CODE_PASS;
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
      sel_lb           <= 1'b1;
      test_en          <= 1'b0;
      stim_en          <= 1'b0;
      busy             <= 1'b0;
      done             <= 1'b0;
      pass             <= 1'b0;
      step_pass        <= '0;
      step_code        <= '0;
    end else begin
      code <= adc_code;

      // High parts take the last cycle's carry or borrow in every state
      i_high   <= i_high + {{14{i_borrow && !i_carry}}, i_carry ^ i_borrow};
      q_high   <= q_high + {{14{q_borrow && !q_carry}}, q_carry ^ q_borrow};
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

        // test_en low before sel_lb moves, so the latch follows sel_lb
        TEST_LOW: begin
          test_en <= 1'b0;
          stim_en <= tone_on;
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
            i_low    <= i_sum[11:0];
            i_carry  <= i_sum[12];
            i_borrow <= subtract;
          end
          if (to_q) begin
            q_low    <= q_sum[11:0];
            q_carry  <= q_sum[12];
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
          mul_a       <= 24'(magnitude(i_high, i_low));
          mul_b       <= magnitude(i_high, i_low);
          mag_q       <= magnitude(q_high, q_low);
          power_low   <= {i_high[0], i_low};
          power_high  <= i_high[12:1];
          power_carry <= 1'b0;
          half        <= 1'b0;
          second      <= 1'b0;
          if (step == STEP_DC)
            state <= COMPARE;
          else begin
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
              mul_a  <= 24'(mag_q);
              mul_b  <= mag_q;
              second <= 1'b1;
            end
          end else if (!half) begin
            if (mul_b[0])
              {power_carry, power_low} <= {1'b0, power_low} + {1'b0, mul_a[12:0]};
            else
              power_carry <= 1'b0;
            half <= 1'b1;
          end else begin
            if (mul_b[0])
              power_high <= 12'(({power_high, 1'b1} + {1'b0, mul_a[23:13], power_carry}) >> 1);
            mul_a <= mul_a << 1;
            mul_b <= mul_b >> 1;
            half  <= 1'b0;
          end
        end

        COMPARE: begin
          high_above       <= power[24:13] > upper[24:13];
          high_equal_upper <= power[24:13] == upper[24:13];
          low_above        <= power[12:0] > upper[12:0];
          high_below       <= power[24:13] < lower[24:13];
          high_equal_lower <= power[24:13] == lower[24:13];
          low_below        <= power[12:0] < lower[12:0];
          state            <= JUDGE;
        end

        // A gain step keeps its I^2 + Q^2, held inside the gain window, as
        // its band's isolation limit, so a failed gain step still leaves a
        // defined limit.
        JUDGE: begin
          step_code[2*step +: 2] <= verdict;
          step_pass[step]        <= verdict == CODE_PASS;
          if (step == STEP_GAIN_LB)
            ref_lb <= below ? 25'(GAIN_LO) : above ? 25'(GAIN_HI) : power;
          if (step == STEP_GAIN_HB)
            ref_hb <= below ? 25'(GAIN_LO) : above ? 25'(GAIN_HI) : power;
          if (step == STEP_DC)
            state <= FINISH;
          else begin
            step       <= step + 1'b1;
            state      <= TEST_LOW;
            wait_count <= 9'(WAIT_CTRL);
          end
        end

        FINISH: begin
          test_en <= 1'b0;
          stim_en <= 1'b0;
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
