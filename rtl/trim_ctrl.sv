// Successive-approximation trim of the oscillator capacitor code against the 16 MHz clock.
`timescale 1ns / 1ps

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       osc,
  output logic [6:0] code,
  output logic       done,
  output logic       fail
);

  // SEARCH CONSTANTS
  localparam logic [6:0]  CODE_RESET     = 7'd64;
  localparam logic [6:0]  SETTLE_EDGES   = 7'd100;  // amplitude loop settles first
  localparam logic [6:0]  WAIT_EDGES     = 7'd8;
  localparam logic [6:0]  MEASURE_EDGES  = 7'd24;   // wait plus 16 counted periods
  localparam logic [10:0] TARGET_COUNT   = 11'd512;
  localparam logic [12:0] PERIOD_MIN     = 13'd16;
  localparam logic [12:0] PERIOD_MAX     = 13'd64;
  localparam logic [1:0]  MAX_TRIES      = 2'd3;
  localparam logic [3:0]  STEP_BASE      = 4'd7;    // measure the SAR result
  localparam logic [3:0]  STEP_NEIGHBOUR = 4'd8;    // measure the code above it
  localparam logic [10:0] RAIL_LOW       = 11'd2;   // half a step at code 0, where a step is about 4 counts
  localparam logic [10:0] RAIL_HIGH      = 11'd1;   // half a step at code 127, where a step is about 2 counts

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, HOLD} state_t;

  state_t      state;
  logic [1:0]  en_sync;
  logic [1:0]  start_sync;
  logic [2:0]  osc_sync;
  logic [12:0] idle;        // clk cycles since the last osc edge, minus one
  logic [6:0]  edges;
  logic [10:0] count;
  logic [10:0] base_count;
  logic [3:0]  step;
  logic [1:0]  tries;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      start_sync <= '0;
      osc_sync   <= '0;
    end else begin
      en_sync    <= {en_sync[0], en};
      start_sync <= {start_sync[0], start};
      osc_sync   <= {osc_sync[1:0], osc};
    end
  end

  logic run;
  logic rise;
  assign run  = en_sync[1] & start_sync[1];
  assign rise = osc_sync[1] & ~osc_sync[2];

  // PERIOD CHECKS
  // A period is idle + 1 cycles long when its closing edge arrives. An edge
  // that never comes is left to the watchdog.
  logic timeout;
  logic invalid;
  assign timeout = !rise && (idle == '1);
  assign invalid = (idle < PERIOD_MIN - 13'd1) || (idle >= PERIOD_MAX);

  // DECISIONS
  logic [6:0]  trial_bit;
  logic [6:0]  sar_code;
  logic        slow;
  logic [10:0] base_distance;
  logic [10:0] neighbour_distance;

  function automatic logic [10:0] distance(input logic [10:0] value);
    return (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  assign trial_bit          = 7'b1000000 >> step;
  assign slow               = count >= TARGET_COUNT;
  assign sar_code           = (slow ? code & ~trial_bit : code) | (trial_bit >> 1);
  assign base_distance      = distance(base_count);
  assign neighbour_distance = distance(count);

  // A search that ends on code 0 or 127 more than half a step from the target has run out of
  // trim range, so it raises fail in place of done.
  logic        keep_lower;
  logic [6:0]  final_code;
  logic        off_range;
  logic        top_off_range;

  assign keep_lower    = neighbour_distance >= base_distance;
  assign final_code    = keep_lower ? code - 7'd1 : code;
  assign off_range     = ((final_code == '0) && ((keep_lower ? base_distance : neighbour_distance) > RAIL_LOW)) ||
                         ((final_code == '1) && ((keep_lower ? base_distance : neighbour_distance) > RAIL_HIGH));
  assign top_off_range = distance(count) > RAIL_HIGH;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      code       <= CODE_RESET;
      done       <= 1'b0;
      fail       <= 1'b0;
      idle       <= '0;
      edges      <= '0;
      count      <= '0;
      base_count <= '0;
      step       <= '0;
      tries      <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (run) begin
            state <= SETTLE;
            idle  <= '0;
            edges <= '0;
          end
        end

        SETTLE, MEASURE: begin
          if (!run) begin
            state <= IDLE;
            code  <= CODE_RESET;
          end else if (timeout) begin
            state <= HOLD;
            fail  <= 1'b1;
          end else begin
            idle <= rise ? '0 : idle + 13'd1;

            if (state == SETTLE) begin
              if (rise) begin
                if (edges == SETTLE_EDGES - 7'd1) begin
                  state <= MEASURE;
                  edges <= '0;
                  step  <= '0;
                  tries <= '0;
                end else begin
                  edges <= edges + 7'd1;
                end
              end
            end else begin
              if (count != '1)
                count <= count + 11'd1;

              if (rise) begin
                if (invalid) begin
                  if (tries == MAX_TRIES - 2'd1) begin
                    state <= HOLD;
                    fail  <= 1'b1;
                  end else begin
                    tries <= tries + 2'd1;
                    edges <= '0;
                  end
                end else if (edges == MEASURE_EDGES - 7'd1) begin
                  tries <= '0;
                  edges <= '0;
                  if (step < STEP_BASE) begin
                    code <= sar_code;
                    step <= step + 4'd1;
                  end else if (step == STEP_BASE) begin
                    base_count <= count;
                    if (code == '1) begin
                      state <= HOLD;
                      done  <= !top_off_range;
                      fail  <= top_off_range;
                    end else begin
                      code <= code + 7'd1;
                      step <= STEP_NEIGHBOUR;
                    end
                  end else begin
                    // A tie keeps the lower code.
                    code  <= final_code;
                    state <= HOLD;
                    done  <= !off_range;
                    fail  <= off_range;
                  end
                end else begin
                  edges <= edges + 7'd1;
                  if (edges == WAIT_EDGES - 7'd1)
                    count <= 11'd1;
                end
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
