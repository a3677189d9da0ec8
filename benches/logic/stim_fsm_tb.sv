// ---------------------------------------------------------------------------
// stim_fsm_tb.sv -- self-checking bench of the phase sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module stim_fsm_tb;

    // -----------------------------------------------------------------------
    // Timing
    // -----------------------------------------------------------------------

    localparam real CLOCK_NS          = 1.0e9 / 150.0e3;
    localparam real TICK_NS           = 50.0;
    localparam real NOMINAL_STEP_NS   = 65.0e3;
    localparam real SLOWEST_STEP_NS   = 130.0e3;
    localparam int  CATHODIC_WATCHDOG = 45;
    localparam int  ANODIC_WATCHDOG   = 90;
    localparam int  PAIR_CYCLES       = 1500;
    localparam int  CASE_CYCLES       = 6000;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    // RST_N is low from time zero through its initializer, which Icarus
    // applies without an edge, as d_cosim does at power-up.
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, enable = 1'b1;
    logic [2:0] q_stim = 3'd0;
    logic [4:0] trim   = 5'b10000;
    logic       model_step = 1'b0, directed_step = 1'b0;
    wire        step = model_step | directed_step;
    wire        p1, n1, p2, n2, en_mon, busy, fault;
    wire  [4:0] trim_l;

    stim_fsm dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    string case_name;
    int    failures   = 0;
    bit    reset_done = 1'b0;

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("check failed at %0.3f us: %s", $realtime / 1.0e3, what);
        end
    endfunction

    function automatic real cycles(input realtime from_ns, input realtime to_ns);
        return (to_ns - from_ns) / CLOCK_NS;
    endfunction

    function automatic bit whole_cycles(input real value, input int expected);
        return value > expected - 0.001 && value < expected + 0.001;
    endfunction

    // -----------------------------------------------------------------------
    // Monitor model
    // -----------------------------------------------------------------------

    // Charge builds only while EN_MON and a bridge leg are on, and is lost
    // while EN_MON is low, as V_m is held reset then. One STEP for each
    // step period of accumulated conduction.
    real cathodic_period_ns = NOMINAL_STEP_NS;
    real anodic_period_ns   = NOMINAL_STEP_NS;
    real pulse_ns           = 500.0;
    real charge_ns          = 0.0;
    bit  model_on           = 1'b1;
    event model_fire;

    wire cathodic_on = p2 && n1;
    wire anodic_on   = p1 && n2;

    int      cathodic_steps = 0, anodic_steps = 0;
    realtime last_cathodic_step = 0.0, last_anodic_step = 0.0;

    function automatic void count_step();
        if (cathodic_on) begin
            cathodic_steps++;
            last_cathodic_step = $realtime;
        end else if (anodic_on) begin
            anodic_steps++;
            last_anodic_step = $realtime;
        end else begin
            check(1'b0, "STEP sent with no bridge leg on");
        end
        check(en_mon === 1'b1, "STEP sent with EN_MON low");
    endfunction

    always #(TICK_NS) begin
        if (en_mon !== 1'b1) begin
            charge_ns = 0.0;
        end else if (model_on && (cathodic_on || anodic_on)) begin
            charge_ns += TICK_NS;
            if (charge_ns >= (cathodic_on ? cathodic_period_ns : anodic_period_ns)) begin
                charge_ns = 0.0;
                count_step();
                -> model_fire;
            end
        end
    end

    always @(model_fire) begin
        model_step = 1'b1;
        #(pulse_ns) model_step = 1'b0;
    end

    task automatic directed_pulse();
        count_step();
        directed_step = 1'b1;
        #(pulse_ns) directed_step = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Phase records
    // -----------------------------------------------------------------------

    int      cathodic_phases = 0, anodic_phases = 0;
    bit      in_cathodic = 1'b0, in_anodic = 1'b0;
    realtime cathodic_begin = 0.0, cathodic_end = 0.0;
    realtime anodic_begin = 0.0, anodic_end = 0.0;
    realtime fault_rise = 0.0;

    always @(posedge p2) if (reset_done) begin
        cathodic_phases++;
        in_cathodic    = 1'b1;
        cathodic_begin = $realtime;
    end

    always @(negedge p2) if (in_cathodic) begin
        in_cathodic  = 1'b0;
        cathodic_end = $realtime;
    end

    always @(posedge p1) if (reset_done) begin
        anodic_phases++;
        in_anodic    = 1'b1;
        anodic_begin = $realtime;
    end

    always @(negedge p1) if (in_anodic) begin
        in_anodic  = 1'b0;
        anodic_end = $realtime;
    end

    always @(posedge fault) if (reset_done) fault_rise = $realtime;

    task automatic clear_records();
        cathodic_steps  = 0;
        anodic_steps    = 0;
        cathodic_phases = 0;
        anodic_phases   = 0;
    endtask

    // -----------------------------------------------------------------------
    // Checks that hold in every case
    // -----------------------------------------------------------------------

    // Icarus gives $isunknown wrong on a concatenation of nets, so the
    // reduction XOR stands in for it.
    always @(posedge clk) if (reset_done)
        check((^{p1, n1, p2, n2, en_mon, busy, fault, trim_l}) !== 1'bx,
              $sformatf("an output is unknown after reset: %b", {p1, n1, p2, n2, en_mon, busy, fault, trim_l}));

    // No leg may have both switches on, even for a delta
    always @(p1, n1, p2, n2) begin
        check(!(p1 === 1'b1 && n1 === 1'b1), "P1 and N1 both on");
        check(!(p2 === 1'b1 && n2 === 1'b1), "P2 and N2 both on");
    end

    // Every change of the bridge passes through off: a switch turns on only
    // after its leg partner has been off for a whole clock period.
    realtime p1_off = 0.0, n1_off = 0.0, p2_off = 0.0, n2_off = 0.0;

    always @(negedge p1) p1_off = $realtime;
    always @(negedge n1) n1_off = $realtime;
    always @(negedge p2) p2_off = $realtime;
    always @(negedge n2) n2_off = $realtime;

    always @(posedge p1) check(n1 === 1'b0 && cycles(n1_off, $realtime) > 0.999, "P1 on within a clock of N1 off");
    always @(posedge n1) check(p1 === 1'b0 && cycles(p1_off, $realtime) > 0.999, "N1 on within a clock of P1 off");
    always @(posedge p2) check(n2 === 1'b0 && cycles(n2_off, $realtime) > 0.999, "P2 on within a clock of N2 off");
    always @(posedge n2) check(p2 === 1'b0 && cycles(p2_off, $realtime) > 0.999, "N2 on within a clock of P2 off");

    // TRIM_L may change only on the clock edge that starts a pair, or to its
    // reset value under RST_N
    realtime busy_rise = -1.0;

    always @(posedge busy) busy_rise = $realtime;

    realtime trim_change = 0.0;

    always @(trim_l) if (reset_done) begin
        trim_change = $realtime;
        #1;
        check(busy_rise == trim_change || rst_n === 1'b0, $sformatf("TRIM_L changed to %05b outside a pair start", trim_l));
    end

    // FAULT is cleared only by RST_N
    always @(negedge fault) if (reset_done) check(rst_n === 1'b0, "FAULT fell with RST_N high");

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    task automatic power_up();
        repeat (3) @(posedge clk);
        #1;
        check({p1, n1, p2, n2} === 4'b0000, $sformatf("bridge %04b with RST_N low at power-up", {p1, n1, p2, n2}));
        #(CLOCK_NS / 4) rst_n = 1'b1;
        reset_done = 1'b1;
        wait_rest();
    endtask

    task automatic wait_rest();
        int waited = 0;
        while (!(n1 === 1'b1 && n2 === 1'b1) && waited < 10) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(n1 === 1'b1 && n2 === 1'b1 && p1 === 1'b0 && p2 === 1'b0,
              "bridge not in REST within 10 clocks");
    endtask

    // START crosses a two-flop synchronizer, so it is held for two clocks
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_busy_low(input int limit);
        int waited = 0;
        while (busy !== 1'b0 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        check(busy === 1'b0, $sformatf("pair still busy after %0d clocks", limit));
    endtask

    task automatic start_pair(input logic [2:0] code, input logic [4:0] trim_value);
        int waited = 0;
        clear_records();
        q_stim = code;
        trim   = trim_value;
        pulse_start();
        while (busy !== 1'b1 && waited < 6) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(busy === 1'b1, $sformatf("code %0d: START did not start a pair", code));
        check(trim_l === trim_value, $sformatf("TRIM_L %05b latched, %05b expected", trim_l, trim_value));
    endtask

    task automatic run_pair(input logic [2:0] code, input logic [4:0] trim_value);
        start_pair(code, trim_value);
        wait_busy_low(PAIR_CYCLES);
        wait_rest();
    endtask

    // A pair ended by the flag on both phases
    task automatic check_balanced_pair(input int code);
        check(cathodic_steps == code, $sformatf("%0d cathodic steps, %0d expected", cathodic_steps, code));
        check(anodic_steps == code, $sformatf("%0d anodic steps, %0d expected", anodic_steps, code));
        check(cathodic_phases == 1 && anodic_phases == 1,
              $sformatf("%0d cathodic and %0d anodic phases, one each expected", cathodic_phases, anodic_phases));
        check(cathodic_end == last_cathodic_step, "cathodic phase not cut by the last step");
        check(anodic_end == last_anodic_step, "anodic phase not cut by the last step");
        check(fault === 1'b0, "FAULT set in a pair with steps");
    endtask

    task automatic check_gclk_idle(input int count, input string where);
        int edges = 0;
        fork
            begin : watch
                forever @(posedge dut.gclk) edges++;
            end
            begin
                wait_cycles(count);
                disable watch;
            end
        join
        check(edges == 0, $sformatf("gated clock made %0d edges in %0d clocks of REST %s", edges, count, where));
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    task automatic case_code(input int code);
        power_up();
        start_pair(code[2:0], 5'b01011 + code[4:0]);
        wait_busy_low(PAIR_CYCLES);
        wait_rest();
        check_balanced_pair(code);
    endtask

    task automatic case_code_zero();
        power_up();
        clear_records();
        q_stim = 3'd0;
        pulse_start();
        wait_cycles(40);
        check(busy === 1'b0, "code 0 started a pair");
        check(cathodic_phases == 0 && anodic_phases == 0, "code 0 turned on a drive leg");
        check(n1 === 1'b1 && n2 === 1'b1, "code 0 left REST");
    endtask

    task automatic case_no_step();
        power_up();
        model_on = 1'b0;
        run_pair(3'd3, 5'b10000);
        check(fault === 1'b1, "FAULT not set with no STEP");
        check(cathodic_phases == 1, "no cathodic phase");
        check(whole_cycles(cycles(cathodic_begin, cathodic_end), CATHODIC_WATCHDOG),
              $sformatf("cathodic phase lasted %0.3f clocks, %0d expected",
                        cycles(cathodic_begin, cathodic_end), CATHODIC_WATCHDOG));
        check(fault_rise == cathodic_end, "FAULT not set as the cathodic phase ended");
        check(anodic_phases == 0, "anodic phase after a cathodic count of 0");
    endtask

    task automatic case_anodic_dead();
        power_up();
        fork
            begin
                @(posedge p1);
                model_on = 1'b0;
            end
        join_none
        run_pair(3'd2, 5'b10000);
        check(cathodic_steps == 2, $sformatf("%0d cathodic steps, 2 expected", cathodic_steps));
        check(anodic_steps == 0, "anodic step with the monitor dead");
        check(fault === 1'b1, "FAULT not set with no anodic STEP");
        check(whole_cycles(cycles(anodic_begin, anodic_end), ANODIC_WATCHDOG),
              $sformatf("anodic phase lasted %0.3f clocks, %0d expected",
                        cycles(anodic_begin, anodic_end), ANODIC_WATCHDOG));
        check(fault_rise == anodic_end, "FAULT not set as the anodic phase ended");
    endtask

    task automatic case_slow_step();
        power_up();
        cathodic_period_ns = 1.5 * SLOWEST_STEP_NS;
        anodic_period_ns   = 1.5 * SLOWEST_STEP_NS;
        run_pair(3'd7, 5'b10000);
        check_balanced_pair(7);
    endtask

    // The watchdog sees STEP through the two-flop synchronizer, on the
    // second clock edge after the one that samples it. A STEP seen on the
    // time-out edge (the 45th after the phase began, 90th when anodic)
    // counts and restarts the watchdog, because the monitor is alive and
    // the step is in the count. Seen one edge later, it is too late: the
    // phase has ended on the time-out edge with FAULT set.
    task automatic case_timeout_edge(input bit anodic, input bit late);
        int edges = (anodic ? ANODIC_WATCHDOG : CATHODIC_WATCHDOG) - 3 + late;
        power_up();
        fork
            begin
                if (anodic) @(posedge p1);
                else        @(posedge p2);
                model_on = 1'b0;
                wait_cycles(edges);
                #(CLOCK_NS / 2);
                directed_pulse();
                model_on = 1'b1;
            end
        join_none
        run_pair(3'd2, 5'b10000);
        if (!late) begin
            check_balanced_pair(2);
        end else if (!anodic) begin
            check(fault === 1'b1, "STEP seen after the time-out edge, FAULT not set");
            check(whole_cycles(cycles(cathodic_begin, cathodic_end), CATHODIC_WATCHDOG),
                  $sformatf("cathodic phase lasted %0.3f clocks, %0d expected",
                            cycles(cathodic_begin, cathodic_end), CATHODIC_WATCHDOG));
            check(cathodic_steps == 1 && anodic_steps == 1,
                  $sformatf("%0d cathodic and %0d anodic steps, 1 each expected",
                            cathodic_steps, anodic_steps));
        end else begin
            check(fault === 1'b1, "STEP seen after the time-out edge, FAULT not set");
            check(whole_cycles(cycles(anodic_begin, anodic_end), ANODIC_WATCHDOG),
                  $sformatf("anodic phase lasted %0.3f clocks, %0d expected",
                            cycles(anodic_begin, anodic_end), ANODIC_WATCHDOG));
            check(cathodic_steps == 2 && anodic_steps == 1,
                  $sformatf("%0d cathodic and %0d anodic steps, 2 and 1 expected",
                            cathodic_steps, anodic_steps));
        end
    endtask

    // Q_STIM and TRIM move during the pair, through the codes that would
    // pass 00000 and 11111 on the way, and the pair keeps what START latched.
    task automatic case_trim_change();
        power_up();
        fork
            begin
                @(posedge p2);
                #(CLOCK_NS * 3.3);
                q_stim = 3'd7;
                trim   = 5'b10000;
                @(negedge en_mon);
                q_stim = 3'd1;
                trim   = 5'b00000;
                @(posedge p1);
                trim   = 5'b11111;
            end
        join_none
        run_pair(3'd3, 5'b01111);
        check_balanced_pair(3);
        check(trim_l === 5'b01111, $sformatf("TRIM_L %05b after the pair, 01111 expected", trim_l));
    endtask

    task automatic case_start_busy();
        power_up();
        fork
            begin
                @(posedge p2);
                #(CLOCK_NS * 5.5);
                pulse_start();
                @(negedge en_mon);
                pulse_start();
                @(posedge p1);
                #(CLOCK_NS * 2.5);
                pulse_start();
            end
        join_none
        run_pair(3'd2, 5'b10000);
        check_balanced_pair(2);
        clear_records();
        wait_cycles(60);
        check(busy === 1'b0 && cathodic_phases == 0, "START while busy started a second pair");
    endtask

    task automatic case_reset_mid_phase();
        int edges = 0;
        power_up();
        start_pair(3'd5, 5'b00110);
        wait (cathodic_steps == 2);
        #(CLOCK_NS * 1.3);
        rst_n = 1'b0;
        #1;
        check({p1, n1, p2, n2} === 4'b0000, $sformatf("bridge %04b 1 ns after RST_N fell", {p1, n1, p2, n2}));
        check(en_mon === 1'b0 && busy === 1'b0, "EN_MON or BUSY high 1 ns after RST_N fell");
        check(trim_l === 5'b10000, $sformatf("TRIM_L %05b under RST_N, 10000 expected", trim_l));
        repeat (4) begin
            @(negedge clk);
            check({p1, n1, p2, n2} === 4'b0000, "a switch on while RST_N is low");
        end
        #(CLOCK_NS / 4) rst_n = 1'b1;

        // REST comes one clock after the synchronized release, which is the
        // second clock edge after RST_N rises
        while (!(n1 === 1'b1 && n2 === 1'b1) && edges < 10) begin
            @(posedge clk);
            edges++;
            #1;
            if (!(n1 === 1'b1 && n2 === 1'b1))
                check({p1, n1, p2, n2} === 4'b0000, "a switch on before REST");
        end
        check(edges == 3, $sformatf("REST on clock edge %0d after RST_N rose, 3 expected", edges));
        check(fault === 1'b0, "FAULT after reset");

        run_pair(3'd1, 5'b10000);
        check_balanced_pair(1);
    endtask

    task automatic case_fault_hold();
        power_up();
        model_on = 1'b0;
        run_pair(3'd3, 5'b10000);
        check(fault === 1'b1, "FAULT not set with no STEP");
        model_on = 1'b1;
        clear_records();
        repeat (3) begin
            q_stim = 3'd4;
            pulse_start();
            wait_cycles(100);
            check(busy === 1'b0 && cathodic_phases == 0, "START accepted with FAULT set");
            check(fault === 1'b1, "FAULT cleared without RST_N");
            check(n1 === 1'b1 && n2 === 1'b1, "bridge left REST with FAULT set");
        end

        @(negedge clk) rst_n = 1'b0;
        #1;
        check(fault === 1'b0, "FAULT still set with RST_N low");
        repeat (3) @(negedge clk);
        #(CLOCK_NS / 4) rst_n = 1'b1;
        wait_rest();
        run_pair(3'd2, 5'b10000);
        check_balanced_pair(2);
    endtask

    // The gated clock must stop in REST and pass whole clock pulses
    realtime gclk_rise = 0.0;
    bit      gclk_watch = 1'b0;

    always @(posedge dut.gclk) gclk_rise = $realtime;
    always @(negedge dut.gclk) if (gclk_watch)
        check(cycles(gclk_rise, $realtime) > 0.4999 && cycles(gclk_rise, $realtime) < 0.5001,
              $sformatf("gated clock pulse of %0.3f clocks", cycles(gclk_rise, $realtime)));

    task automatic case_clock_gate();
        int active_edges = 0;
        power_up();
        gclk_watch = 1'b1;
        wait_cycles(2);
        check_gclk_idle(40, "after reset");

        fork
            begin : count_active
                forever @(posedge dut.gclk) if (busy) active_edges++;
            end
        join_none
        run_pair(3'd3, 5'b10000);
        disable count_active;
        check_balanced_pair(3);
        check(active_edges > 20, $sformatf("gated clock made only %0d edges in a pair", active_edges));
        check_gclk_idle(40, "after a pair");

        enable = 1'b0;
        q_stim = 3'd3;
        pulse_start();
        wait_cycles(6);
        check(busy === 1'b0, "START accepted with ENABLE low");
        check_gclk_idle(40, "after a refused START");
    endtask

    // -----------------------------------------------------------------------
    // Case selection
    // -----------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error: no +case= given");
            $fatal(1);
        end

        if      (case_name == "code_0")               case_code_zero();
        else if (case_name == "code_1")               case_code(1);
        else if (case_name == "code_2")               case_code(2);
        else if (case_name == "code_3")               case_code(3);
        else if (case_name == "code_4")               case_code(4);
        else if (case_name == "code_5")               case_code(5);
        else if (case_name == "code_6")               case_code(6);
        else if (case_name == "code_7")               case_code(7);
        else if (case_name == "no_step")              case_no_step();
        else if (case_name == "anodic_dead")          case_anodic_dead();
        else if (case_name == "slow_step")            case_slow_step();
        else if (case_name == "timeout_edge")         case_timeout_edge(1'b0, 1'b0);
        else if (case_name == "timeout_late")         case_timeout_edge(1'b0, 1'b1);
        else if (case_name == "anodic_timeout_edge")  case_timeout_edge(1'b1, 1'b0);
        else if (case_name == "anodic_timeout_late")  case_timeout_edge(1'b1, 1'b1);
        else if (case_name == "trim_change")          case_trim_change();
        else if (case_name == "start_busy")           case_start_busy();
        else if (case_name == "reset_mid_phase")      case_reset_mid_phase();
        else if (case_name == "fault_hold")           case_fault_hold();
        else if (case_name == "clock_gate")           case_clock_gate();
        else begin
            $display("error: unknown case %s", case_name);
            $fatal(1);
        end

        $display("case %s %s", case_name, failures == 0 ? "pass" : "MISS");
        $display("checks_failed = %0d", failures);
        $finish;
    end

    // Limit by clock count, so a hung case ends as a miss
    initial begin
        repeat (CASE_CYCLES) @(posedge clk);
        check(1'b0, $sformatf("case ran past %0d clocks", CASE_CYCLES));
        $display("case %s MISS", case_name);
        $display("checks_failed = %0d", failures);
        $finish;
    end

endmodule
