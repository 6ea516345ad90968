// Wake-up sequencer for the Annexrail regulator. All controls are low in
// standby, which parks the pass gate at VIN and leaves the rail on the clamp.
// When the synchronized sleep pin falls the sequencer spends one cycle in PREP and then
// max(wake_cycles, N_MIN) cycles in WAKE before handing over to ACTIVE.
// Sleep returns to standby from any state, with ea_en released one cycle after
// the pass gate.

module annexrail_seq #(
    parameter int N_MIN = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic [3:0] wake_cycles,
    output logic       ea_en,
    output logic       pass_en,
    output logic       preset,
    output logic       thin_en,
    output logic       ready
);

  typedef enum logic [1:0] {
    STANDBY,
    PREP,
    WAKE,
    ACTIVE
  } state_t;

  localparam int COUNT_MAX = (N_MIN > 15) ? N_MIN : 15;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  localparam logic [COUNT_WIDTH-1:0] WAKE_FLOOR = COUNT_WIDTH'(N_MIN);

  state_t state;
  state_t state_next;

  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;
  logic [COUNT_WIDTH-1:0] wake_requested;
  logic [COUNT_WIDTH-1:0] wake_length;

  logic sleep_meta;
  logic sleep_sync;

  // Sleep synchronizer
  // Both flops reset to sleep asserted. Otherwise the cycles right after reset
  // would see a stale zero and start a wake-up before the pin has been sampled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep_meta <= 1'b1;
      sleep_sync <= 1'b1;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end
  end

  // Wake length with its floor
  assign wake_requested = COUNT_WIDTH'(wake_cycles);
  assign wake_length    = (wake_requested > WAKE_FLOOR) ? wake_requested : WAKE_FLOOR;

  // Next state
  always_comb begin
    state_next = state;
    count_next = count;

    if (sleep_sync) begin
      state_next = STANDBY;
    end else begin
      case (state)
        STANDBY: state_next = PREP;

        PREP: begin
          state_next = WAKE;
          count_next = wake_length - 1'b1;
        end

        WAKE: begin
          if (count == '0) state_next = ACTIVE;
          else count_next = count - 1'b1;
        end

        ACTIVE: state_next = ACTIVE;

        default: state_next = STANDBY;
      endcase
    end
  end

  // State and registered controls
  // The controls are decoded from the next state and registered, so every
  // output leaves a flop and changes on the same edge as the state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= STANDBY;
      count   <= '0;
      ea_en   <= 1'b0;
      pass_en <= 1'b0;
      preset  <= 1'b0;
      thin_en <= 1'b0;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      pass_en <= (state_next != STANDBY);
      preset  <= (state_next == PREP) || (state_next == WAKE);
      thin_en <= (state_next == WAKE);
      ready   <= (state_next == ACTIVE);

      // The amplifier stays on while pass_en is still high, so it is released
      // one cycle after the gate pull-up takes over. A wake-up during that
      // cycle keeps it on without a gap.
      ea_en   <= (state_next != STANDBY) || pass_en;
    end
  end

endmodule
