// Production trim search of the CCO pair, run with START and STOP tied so that the
// converter's input is zero. Each trim bit is tried from the MSB down: the bit is set,
// the loop settles for 32 samples, and 2*CODE - 9 is summed over 256 samples. A higher
// trim code lowers the code, so a positive sum keeps the bit and any other clears it.
// The result c and c + 1 are then summed over 1,024 samples each, and c + 1 is kept
// only if its sum is strictly smaller in magnitude (at c = 31 the search ends there).
module trim_engine (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic [3:0] code,
    output logic [4:0] trim,
    output logic       done
);

  localparam int SettleSamples = 32;
  localparam int BitSamples = 256;
  localparam int FinalSamples = 1024;
  localparam logic [4:0] ResetTrim = 5'b10000;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Sum
  } phase_t;

  typedef enum logic [1:0] {
    Bits,
    Lower,
    Upper
  } stage_t;

  phase_t phase;
  stage_t stage;
  logic [4:0] trial_bit;
  logic [10:0] count;
  logic start_seen;
  logic signed [14:0] sum;
  logic [14:0] lower_magnitude;

  logic signed [14:0] term;
  logic signed [14:0] total;
  logic [14:0] magnitude;
  logic [4:0] decided;
  logic last_sample;

  // sample arithmetic
  assign term = $signed({10'd0, code, 1'b0}) - 15'sd9;
  assign total = sum + term;
  assign magnitude = total < 0 ? 15'(-total) : 15'(total);
  assign decided = total > 0 ? trim : trim & ~trial_bit;
  assign last_sample = count == 11'(stage == Bits ? BitSamples - 1 : FinalSamples - 1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= Idle;
      stage <= Bits;
      trial_bit <= ResetTrim;
      count <= '0;
      start_seen <= 1'b0;
      sum <= '0;
      lower_magnitude <= '0;
      trim <= ResetTrim;
      done <= 1'b0;
    end else begin
      start_seen <= start;

      case (phase)
        Idle: begin
          if (start && !start_seen) begin
            phase <= Settle;
            stage <= Bits;
            trial_bit <= ResetTrim;
            count <= '0;
            trim <= ResetTrim;
            done <= 1'b0;
          end
        end

        Settle: begin
          count <= count + 1'b1;
          if (count == 11'(SettleSamples - 1)) begin
            phase <= Sum;
            count <= '0;
            sum <= '0;
          end
        end

        Sum: begin
          sum <= total;
          count <= count + 1'b1;
          if (last_sample) begin
            phase <= Settle;
            count <= '0;

            case (stage)
              // bit decisions
              Bits: begin
                if (trial_bit[0]) begin
                  trim <= decided;
                  if (decided == 5'd31) begin
                    phase <= Idle;
                    done <= 1'b1;
                  end else begin
                    stage <= Lower;
                  end
                end else begin
                  trial_bit <= trial_bit >> 1;
                  trim <= decided | (trial_bit >> 1);
                end
              end

              // final comparison of c and c + 1
              Lower: begin
                lower_magnitude <= magnitude;
                trim <= trim + 1'b1;
                stage <= Upper;
              end

              Upper: begin
                if (magnitude >= lower_magnitude) trim <= trim - 1'b1;
                phase <= Idle;
                done <= 1'b1;
              end
              default: stage <= Bits;
            endcase
          end
        end

        default: phase <= Idle;
      endcase
    end
  end

endmodule
