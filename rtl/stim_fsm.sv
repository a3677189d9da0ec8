// ---------------------------------------------------------------------------
// stim_fsm.sv -- biphasic phase sequencer and step counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module stim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [2:0] q_stim,
    input  logic [4:0] trim,
    input  logic       step,
    output logic       p1,
    output logic       n1,
    output logic       p2,
    output logic       n2,
    output logic       en_mon,
    output logic [4:0] trim_l,
    output logic       busy,
    output logic       fault
);

    // -----------------------------------------------------------------------
    // States and timing
    // -----------------------------------------------------------------------

    typedef enum logic [2:0] {
        OFF        = 3'd0,
        REST       = 3'd1,
        PRE        = 3'd2,
        CATHODIC   = 3'd3,
        HOLD       = 3'd4,
        INTERPHASE = 3'd5,
        ANODIC     = 3'd6,
        GAP        = 3'd7
    } state_t;

    localparam logic [6:0] HOLD_CYCLES       = 7'd2;
    localparam logic [6:0] INTERPHASE_CYCLES = 7'd8;
    localparam logic [6:0] GAP_CYCLES        = 7'd2;
    localparam logic [6:0] CATHODIC_TIMEOUT  = 7'd45;
    localparam logic [6:0] ANODIC_TIMEOUT    = 7'd90;
    localparam logic [4:0] TRIM_RESET        = 5'b10000;

    state_t     state, state_next;
    logic [6:0] timer;
    logic [2:0] target;
    logic       gate_enable, gate_latch, gclk;

    // -----------------------------------------------------------------------
    // Reset synchronizer
    // -----------------------------------------------------------------------

    // RST_N is low from power-up with no falling edge, so a register reset
    // only on that edge would start unknown in simulation. Every register
    // below is reset from reset_n instead, which the first clock edge drives
    // low, and which is released two clocks after RST_N.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_meta, reset_n} <= 2'b00;
        else        {reset_meta, reset_n} <= {1'b1, reset_meta};

    // -----------------------------------------------------------------------
    // START capture on the free-running clock
    // -----------------------------------------------------------------------

    logic start_meta, start_sync, start_prev, start_request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {start_meta, start_sync, start_prev} <= 3'b000;
        else        {start_meta, start_sync, start_prev} <= {start, start_meta, start_sync};

    assign start_request = start_sync & ~start_prev;

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------

    // Latch-based gate, so the enable may change while clk is high. Every
    // register below the START capture runs on gclk, which stops in REST.
    assign gate_enable = (state != REST) | start_request;

    always_latch
        if (!clk) gate_latch = gate_enable;

    assign gclk = clk & gate_latch;

    // -----------------------------------------------------------------------
    // Step domain
    // -----------------------------------------------------------------------

    logic [2:0] count;
    logic       flag, step_toggle, step_clear_n;

    // Counter and flag are cleared while the monitor is off. The count stops
    // at the flag, so a late STEP can never raise the anodic target.
    assign step_clear_n = reset_n & en_mon;

    always_ff @(posedge step or negedge step_clear_n)
        if (!step_clear_n) begin
            count <= 3'd0;
            flag  <= 1'b0;
        end else if (!flag) begin
            count <= count + 3'd1;
            flag  <= (count + 3'd1 == target);
        end

    always_ff @(posedge step or negedge reset_n)
        if (!reset_n) step_toggle <= 1'b0;
        else        step_toggle <= ~step_toggle;

    // -----------------------------------------------------------------------
    // Synchronizers into the clock domain
    // -----------------------------------------------------------------------

    logic flag_meta, flag_sync;
    logic toggle_meta, toggle_sync, toggle_prev, step_seen;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            {flag_meta, flag_sync}                  <= 2'b00;
            {toggle_meta, toggle_sync, toggle_prev} <= 3'b000;
        end else begin
            {flag_meta, flag_sync}                  <= {flag, flag_meta};
            {toggle_meta, toggle_sync, toggle_prev} <= {step_toggle, toggle_meta, toggle_sync};
        end

    assign step_seen = toggle_sync ^ toggle_prev;

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------

    logic timeout;

    // A STEP seen on the time-out edge still counts as a step.
    assign timeout = !step_seen &&
                     ((state == CATHODIC && timer == CATHODIC_TIMEOUT - 7'd1) ||
                      (state == ANODIC   && timer == ANODIC_TIMEOUT   - 7'd1));

    always_comb begin
        state_next = state;
        case (state)
            OFF:        state_next = REST;
            REST:       if (start_request && enable && !fault && q_stim != 3'd0)
                            state_next = PRE;
            PRE:        state_next = CATHODIC;
            CATHODIC:   if (flag_sync || timeout) state_next = HOLD;
            HOLD:       if (timer == HOLD_CYCLES - 7'd1) state_next = INTERPHASE;
            INTERPHASE: if (timer == INTERPHASE_CYCLES - 7'd1) begin
                            if (target == 3'd0) state_next = GAP;
                            else                state_next = ANODIC;
                        end
            ANODIC:     if (flag_sync || timeout) state_next = GAP;
            GAP:        if (timer == GAP_CYCLES - 7'd1) state_next = REST;
        endcase
    end

    // -----------------------------------------------------------------------
    // State, timer, target and fault
    // -----------------------------------------------------------------------

    // The timer counts cycles in a state; in a phase it restarts on each
    // STEP, so it is the per-step watchdog.
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            state  <= OFF;
            timer  <= 7'd0;
            target <= 3'd0;
            trim_l <= TRIM_RESET;
            fault  <= 1'b0;
        end else begin
            state <= state_next;

            if (state_next != state || step_seen) timer <= 7'd0;
            else                                  timer <= timer + 7'd1;

            if (state == REST && state_next == PRE) begin
                target <= q_stim;
                trim_l <= trim;
            end else if (state == HOLD && state_next == INTERPHASE) begin
                target <= count;
            end

            if (timeout) fault <= 1'b1;
        end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    // Bridge controls are registered from the next state, so no register
    // value turns on both switches of one leg, and then the terminal flag
    // cuts the active pair directly, without waiting for the clock.
    logic p1_q, n1_q, p2_q, n2_q;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            {p1_q, n1_q, p2_q, n2_q} <= 4'b0000;
            en_mon                   <= 1'b0;
            busy                     <= 1'b0;
        end else begin
            p1_q   <= (state_next == ANODIC);
            p2_q   <= (state_next == CATHODIC);
            n1_q   <= (state_next == REST || state_next == PRE || state_next == CATHODIC);
            n2_q   <= (state_next == REST || state_next == ANODIC);
            en_mon <= (state_next == CATHODIC || state_next == HOLD || state_next == ANODIC);
            busy   <= !(state_next == REST || state_next == OFF);
        end

    assign p1 = p1_q & ~flag;
    assign p2 = p2_q & ~flag;
    assign n1 = n1_q & ~flag;
    assign n2 = n2_q & ~flag;

endmodule
