// Successive-approximation controller that trims the doublet tail current at every wake-up.
module sar_ctrl #(
    parameter logic [4:0] NOMINAL_CODE = 5'd14, // tail DAC code of I_EE0 at typical
    parameter int BIAS_WAIT = 24,               // cycles from en to the first trial
    parameter int FILTER_WAIT = 20              // cycles from en to filter and replica on
) (
    input  logic       clk,
    input  logic       pd,        // power-down, asynchronous
    input  logic       en,
    input  logic       supply_ok, // VDDD above about a quarter of VDDA, from the VDDD monitor (VDDA is not checked)
    input  logic       cmp,       // ramp passed the threshold
    output logic [4:0] code,
    output logic       bias_en,
    output logic       filter_en,
    output logic       cal_en,
    output logic       rst,
    output logic       chop,
    output logic       strobe,
    output logic       cal_done
);

  // CLOCK AND RESET

  logic clk_on;
  logic reset_async_n;
  logic [1:0] reset_sync;
  logic reset_n;

  // The pin clock is stopped by pd in its first gate, so nothing toggles in power-down.
  assign clk_on = clk & ~pd;
  assign reset_async_n = ~pd & supply_ok;

  always_ff @(posedge clk_on or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // EN SYNCHRONISER

  logic [1:0] en_sync;
  logic en_seen;

  // Runs on the pd-gated clock alone, so a fall of en is seen in run.
  always_ff @(posedge clk_on or negedge reset_n)
    if (!reset_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};

  assign en_seen = en_sync[1];

  // RUN CLOCK GATE

  logic core_clk_enable;
  logic core_clk;

  assign core_clk_enable = ~(cal_done & en_seen);

  clock_gate core_gate (
      .clk(clk_on),
      .enable(core_clk_enable),
      .gated_clk(core_clk)
  );

  // SEQUENCER

  typedef enum logic [1:0] {
    STANDBY,
    BIAS,
    TRIAL,
    DONE
  } state_t;

  state_t state;
  logic [4:0] wait_count;
  logic [2:0] phase;       // 0-1 reset, 2-3 integrate, 4-5 chopped, 6 strobe with the ramp held
  logic [2:0] bit_index;
  logic [4:0] result;

  localparam logic [2:0] LAST_PHASE = 3'd6;

  always_ff @(posedge core_clk or negedge reset_n)
    if (!reset_n) begin
      state      <= STANDBY;
      wait_count <= '0;
      phase      <= '0;
      bit_index  <= 3'd4;
      result     <= NOMINAL_CODE;
      bias_en    <= 1'b0;
      filter_en  <= 1'b0;
      cal_en     <= 1'b0;
      rst        <= 1'b0;
      chop       <= 1'b0;
      strobe     <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      bias_en <= 1'b1;

      case (state)
        STANDBY: begin
          filter_en <= 1'b0;
          cal_en    <= 1'b0;
          cal_done  <= 1'b0;
          rst       <= 1'b0;
          chop      <= 1'b0;
          strobe    <= 1'b0;
          if (en_seen) begin
            state      <= BIAS;
            wait_count <= '0;
          end
        end

        // The filter and replica start once VCM has settled, from nodes held at VCM. Started
        // together with the bias from power-down, the integrating nodes overshoot VCM and the
        // HBTs of G3 see over 1.7 V.
        BIAS: begin
          if (!en_seen) state <= STANDBY;
          else begin
            if (wait_count == 5'(FILTER_WAIT - 1)) begin
              filter_en <= 1'b1;
              cal_en    <= 1'b1;
            end

            if (wait_count == 5'(BIAS_WAIT - 1)) begin
              state     <= TRIAL;
              phase     <= '0;
              bit_index <= 3'd4;
              result    <= 5'b10000;
              rst       <= 1'b1;
            end else wait_count <= wait_count + 5'd1;
          end
        end

        TRIAL: begin
          if (!en_seen) begin
            state  <= STANDBY;
            rst    <= 1'b0;
            chop   <= 1'b0;
            strobe <= 1'b0;
          end else if (phase == LAST_PHASE) begin
            strobe <= 1'b0;
            chop   <= 1'b0;
            phase  <= '0;
            if (bit_index == 3'd0) begin
              state    <= DONE;
              result   <= cmp ? result & ~5'b00001 : result;
              cal_en   <= 1'b0;
              cal_done <= 1'b1;
            end else begin
              result <= (cmp ? result & ~(5'b00001 << bit_index) : result)
                        | (5'b00001 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              rst <= 1'b1;
            end
          end else begin
            // chop stays high through strobe, so that the replica's hold (chop and not strobe)
            // opens its output switches on the strobe edge alone, with no race against chop.
            phase  <= phase + 3'd1;
            rst    <= (phase + 3'd1) < 3'd2;
            chop   <= (phase + 3'd1) >= 3'd4;
            strobe <= (phase + 3'd1) == LAST_PHASE;
          end
        end

        DONE: begin
          if (!en_seen) begin
            state     <= STANDBY;
            filter_en <= 1'b0;
            cal_done  <= 1'b0;
          end
        end

        default: state <= STANDBY;
      endcase
    end

  assign code = result;

endmodule
