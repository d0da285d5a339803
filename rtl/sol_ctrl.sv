// Soltrack control logic: enable synchroniser, code decoder and trim calibration.

`timescale 1ns / 1ps

module sol_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        trim_load,
    input  logic        dec,
    input  logic [7:0]  code,
    input  logic [59:0] trim_in,
    output logic [14:0] therm,
    output logic [3:0]  bin,
    output logic [59:0] trim,
    output logic [15:0] sel_a,
    output logic [15:0] sel_b,
    output logic        en_a,
    output logic        cmp_ck,
    output logic        done
);

  localparam int MSBS = 15;
  localparam int REF = 15;                        // sel bit of the reference unit
  localparam logic [3:0] LAST_MSB = 4'd14;
  localparam logic [5:0] SETTLE_LAST = 6'd63;     // 64 cycles for the bias
  localparam logic [5:0] FIRST_DIRECT = 6'd3;     // first direct decide cycle
  localparam logic [5:0] DIRECT_LAST = 6'd9;
  localparam logic [5:0] SWAP = 6'd10;
  localparam logic [5:0] FIRST_SWAPPED = 6'd12;
  localparam logic [5:0] SWAPPED_LAST = 6'd18;
  localparam logic [5:0] STORE = 6'd19;

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH} state_t;

  state_t           state;
  logic [5:0]       count;           // settle cycles, then phase within one MSB
  logic [3:0]       msb;
  logic [3:0]       trial;           // one-hot trial bit
  logic [3:0]       direct_code;
  logic [14:0][3:0] trim_codes;
  logic             en_meta;
  logic             en_seen;         // en_a as the sequencer last saw it
  logic             gate_open;
  logic             gate_latched;
  logic             gclk;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_a, en_meta} <= 2'b00;
    else        {en_a, en_meta} <= {en_meta, en};

  // CLOCK GATE
  // The latch is open while clk is low, so the enable cannot change under a high clk.
  assign gate_open = (state != IDLE) || (en_a != en_seen);

  always_latch
    if (!clk) gate_latched = gate_open;

  assign gclk = clk & gate_latched;

  // PHASE DECODE
  logic start, calibrating, decide, swapped, keep;
  logic [3:0] current, resolved, average;

  assign start = en_a && !en_seen;
  assign calibrating = (state != IDLE) || (start && !trim_load);
  assign swapped = count >= SWAP;
  assign decide = (state == SEARCH) &&
                  (swapped ? (count >= FIRST_SWAPPED && !count[0]) : (count >= FIRST_DIRECT && count[0]));
  // dec high means load A carries more current. The MSB is on load A in the
  // direct search and on load B after the swap, so the sense flips.
  assign keep = swapped ? dec : !dec;
  assign current = trim_codes[msb];
  assign resolved = (keep ? current : current & ~trial) | (trial >> 1);
  assign average = 4'((5'(direct_code) + 5'(resolved) + 5'd1) >> 1);

  // SEQUENCER AND TRIMS
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      msb         <= '0;
      trial       <= '0;
      direct_code <= '0;
      trim_codes  <= {MSBS{4'd8}};
      sel_a       <= '0;
      sel_b       <= '0;
      en_seen     <= 1'b0;
      done        <= 1'b0;
    end else begin
      en_seen <= en_a;

      if (!en_a) begin
        state <= IDLE;
        sel_a <= '0;
        sel_b <= '0;
        done  <= 1'b0;
      end else if (start) begin
        if (trim_load) begin
          trim_codes <= trim_in;
          state      <= IDLE;
          done       <= 1'b1;
        end else begin
          state <= SETTLE;
          count <= '0;
          done  <= 1'b0;
        end
      end else begin
        case (state)
          SETTLE:
            if (count == SETTLE_LAST) begin
              state         <= SEARCH;
              count         <= '0;
              msb           <= '0;
              trial         <= 4'b1000;
              trim_codes[0] <= 4'b1000;
              sel_a         <= 16'd1;
              sel_b         <= 16'd1 << REF;
            end else begin
              count <= count + 6'd1;
            end

          SEARCH: begin
            count <= count + 6'd1;

            if (decide) begin
              trim_codes[msb] <= resolved;
              trial           <= trial >> 1;
            end

            // direct search done, swap the loads
            if (count == DIRECT_LAST) begin
              direct_code     <= resolved;
              trim_codes[msb] <= 4'b1000;
              trial           <= 4'b1000;
              sel_a           <= 16'd1 << REF;
              sel_b           <= 16'd1 << msb;
            end

            // rounded average, halves up
            if (count == SWAPPED_LAST) begin
              trim_codes[msb] <= average;
              sel_a           <= '0;
              sel_b           <= '0;
            end

            if (count == STORE) begin
              if (msb == LAST_MSB) begin
                state <= IDLE;
                done  <= 1'b1;
              end else begin
                count               <= '0;
                msb                 <= msb + 4'd1;
                trial               <= 4'b1000;
                trim_codes[msb + 1] <= 4'b1000;
                sel_a               <= 16'd1 << (msb + 4'd1);
                sel_b               <= 16'd1 << REF;
              end
            end
          end

          default: ;
        endcase
      end
    end

  assign trim = trim_codes;

  // COMPARATOR CLOCK
  // Rises mid-decide so the comparator has half a cycle before dec is sampled.
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) cmp_ck <= 1'b0;
    else        cmp_ck <= decide;

  // CODE REGISTER AND DECODER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      therm <= '0;
      bin   <= '0;
    end else if (calibrating) begin
      therm <= '0;
      bin   <= '0;
    end else begin
      for (int i = 0; i < MSBS; i++)
        therm[i] <= {28'd0, code[7:4]} > i;
      bin <= code[3:0];
    end

endmodule
