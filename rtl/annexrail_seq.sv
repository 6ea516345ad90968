// Wake-up and standby sequencer for the Annexrail regulator. All controls are
// low in standby, which parks the pass gate at VIN and leaves the rail on the
// clamp. When sleep falls the sequencer spends one cycle in PREP and
// max(wake_cycles, N_MIN) cycles in WAKE before ACTIVE raises ready. When sleep
// rises in ACTIVE, ready falls first and the pass device stays on for N_DRAIN
// cycles while the load stops, and a wake-up in that drain returns to ACTIVE.

module annexrail_seq #(
    parameter int N_MIN   = 6,
    // Ten cycles cover the load's 1 us release at 10 MHz. Don't lengthen the
    // drain: the gate pull-up at its end cuts the release's overshoot short,
    // and with the loop alone the rail peaks 10 to 15 mV higher.
    parameter int N_DRAIN = 10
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

  typedef enum logic [2:0] {
    STANDBY,
    PREP,
    WAKE,
    ACTIVE,
    DRAIN
  } state_t;

  localparam int LONGEST = (N_MIN > N_DRAIN) ? N_MIN : N_DRAIN;
  localparam int COUNT_MAX = (LONGEST > 15) ? LONGEST : 15;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  localparam logic [COUNT_WIDTH-1:0] WAKE_FLOOR   = COUNT_WIDTH'(N_MIN);
  localparam logic [COUNT_WIDTH-1:0] DRAIN_LENGTH = COUNT_WIDTH'(N_DRAIN);

  state_t state;
  state_t state_next;

  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;
  logic [COUNT_WIDTH-1:0] wake_requested;
  logic [COUNT_WIDTH-1:0] wake_length;

  logic sleep_meta;

  // Sleep synchronizer, first stage
  // The state, count and control flops form the second stage. They read
  // sleep_meta only through the next-state logic, which leaves nearly a whole
  // cycle for it to resolve, and the controls move one cycle sooner than
  // behind a separate second flop. The flop resets to sleep asserted, so the
  // first cycle after reset can't start a wake-up from a stale zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sleep_meta <= 1'b1;
    else sleep_meta <= sleep;
  end

  // Wake length with its floor
  assign wake_requested = COUNT_WIDTH'(wake_cycles);
  assign wake_length    = (wake_requested > WAKE_FLOOR) ? wake_requested : WAKE_FLOOR;

  // Next state
  always_comb begin
    state_next = state;
    count_next = count;

    case (state)
      STANDBY: if (!sleep_meta) state_next = PREP;

      PREP: begin
        if (sleep_meta) begin
          state_next = STANDBY;
        end else begin
          state_next = WAKE;
          count_next = wake_length - 1'b1;
        end
      end

      WAKE: begin
        if (sleep_meta) state_next = STANDBY;
        else if (count == '0) state_next = ACTIVE;
        else count_next = count - 1'b1;
      end

      ACTIVE: begin
        if (sleep_meta) begin
          state_next = DRAIN;
          count_next = DRAIN_LENGTH - 1'b1;
        end
      end

      DRAIN: begin
        if (!sleep_meta) state_next = ACTIVE;
        else if (count == '0) state_next = STANDBY;
        else count_next = count - 1'b1;
      end

      default: state_next = STANDBY;
    endcase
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
      // one cycle after the gate pull-up takes over. A wake-up that the first
      // stage presents during that cycle keeps it on without a gap.
      ea_en   <= (state_next != STANDBY) || pass_en;
    end
  end

endmodule
