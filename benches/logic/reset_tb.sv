// ---------------------------------------------------------------------------
// reset_tb.sv -- unknown outputs and registers after power-up reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS       = 1.0e9 / 150.0e3;
    localparam int  RESET_CYCLES   = 4;
    localparam int  RELEASE_CYCLES = 8;

    // RST_N is low from time zero with no edge, as at power-up
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, enable = 1'b1, step = 1'b0;
    logic [2:0] q_stim = 3'd3;
    logic [4:0] trim   = 5'b10000;
    wire        p1, n1, p2, n2, en_mon, busy, fault;
    wire  [4:0] trim_l;

    stim_fsm dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    localparam int OUTPUT_BITS = 12;

    wire [OUTPUT_BITS-1:0] outputs = {p1, n1, p2, n2, en_mon, busy, fault, trim_l};
    string                 output_names [OUTPUT_BITS] = '{
        "p1", "n1", "p2", "n2", "en_mon", "busy", "fault",
        "trim_l[4]", "trim_l[3]", "trim_l[2]", "trim_l[1]", "trim_l[0]"};
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    // Sampled at every falling clock edge from the first rising edge on.
    // Before that edge the reset has not reached the registers through the
    // synchronizer, so simulation shows them unknown; the silicon's
    // level-sensitive clear holds them from power-up.
    task automatic sample_outputs();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[OUTPUT_BITS - 1 - bit_index] !== 1'b0 && outputs[OUTPUT_BITS - 1 - bit_index] !== 1'b1)
                ever_unknown[bit_index] = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    int unknown_registers = 0;
    int unknown_outputs   = 0;

    task automatic check_register(input string name, input logic [7:0] value, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
                unknown_registers++;
                $display("unknown register %s", name);
                return;
            end
    endtask

    task automatic check_registers();
        check_register("reset_meta",  dut.reset_meta,  1);
        check_register("reset_n",     dut.reset_n,     1);
        check_register("start_meta",  dut.start_meta,  1);
        check_register("start_sync",  dut.start_sync,  1);
        check_register("start_prev",  dut.start_prev,  1);
        check_register("gate_latch",  dut.gate_latch,  1);
        check_register("count",       dut.count,       3);
        check_register("flag",        dut.flag,        1);
        check_register("step_toggle", dut.step_toggle, 1);
        check_register("flag_meta",   dut.flag_meta,   1);
        check_register("flag_sync",   dut.flag_sync,   1);
        check_register("toggle_meta", dut.toggle_meta, 1);
        check_register("toggle_sync", dut.toggle_sync, 1);
        check_register("toggle_prev", dut.toggle_prev, 1);
        check_register("state",       dut.state,       3);
        check_register("timer",       dut.timer,       7);
        check_register("target",      dut.target,      3);
        check_register("trim_l",      dut.trim_l,      5);
        check_register("fault",       dut.fault,       1);
        check_register("p1_q",        dut.p1_q,        1);
        check_register("n1_q",        dut.n1_q,        1);
        check_register("p2_q",        dut.p2_q,        1);
        check_register("n2_q",        dut.n2_q,        1);
        check_register("en_mon",      dut.en_mon,      1);
        check_register("busy",        dut.busy,        1);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        @(posedge clk);
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample_outputs();
        end

        @(posedge clk);
        #(CLOCK_NS / 4) rst_n = 1'b1;
        @(negedge clk);
        sample_outputs();

        // One clock after release
        @(negedge clk);
        sample_outputs();
        check_registers();

        repeat (RELEASE_CYCLES) begin
            @(negedge clk);
            sample_outputs();
        end

        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (ever_unknown[bit_index]) begin
                unknown_outputs++;
                $display("unknown output %s", output_names[bit_index]);
            end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_registers = %0d", unknown_registers);
        $finish;
    end

endmodule
