// Sequencer testbench

`timescale 1ps / 1ps

module sequencer_tb;

    localparam int HALF = 952;
    localparam int SETTLE = 16;
    localparam int LIMIT = SETTLE + 3;
    localparam int LAG = 1;

    logic seq_clk = 1'b0;
    logic pd = 1'bx;
    logic run = 1'b0;
    logic bias_en, cnt_rst_n, pre_en, ready;
    logic [3:0] outputs;
    int passed = 0;
    int failed = 0;
    int edges = 0;
    int late = 0;
    int unknown = 0;
    int stops = 0;
    int bias_edge, ready_edge, release_edge, stop_edge;

    hf_sequencer dut (.*);

    assign outputs = {bias_en, cnt_rst_n, pre_en, ready};

    // Prescaler model
    // seq_clk gives LAG more rising edges after pre_en falls and then stops
    // low, so that the outputs must hold with the clock still running.
    always @(posedge seq_clk or posedge pre_en)
        late = pre_en ? 0 : late + 1;

    always begin
        #HALF;
        if ((run && (pre_en === 1'b1 || late < LAG)) || seq_clk)
            seq_clk = ~seq_clk;
    end

    always @(posedge seq_clk)
        edges++;

    // Watch for unknown outputs and for a stopped clock with anything held off
    always @(bias_en, cnt_rst_n, pre_en, ready, pd) begin
        #1;
        if ((^{bias_en, cnt_rst_n, pre_en, ready}) === 1'bx) begin
            unknown++;
            $display("unknown output at %0t ps (%b%b%b%b)", $time, bias_en, cnt_rst_n, pre_en, ready);
        end else if (!pre_en && !(bias_en && cnt_rst_n && ready)) begin
            stops++;
            $display("seq_clk stopped with bias_en %b cnt_rst_n %b ready %b at %0t ps",
                     bias_en, cnt_rst_n, ready, $time);
        end
    end

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    task automatic check_reset(input string name);
        foreach (outputs[index])
            if ((^outputs[index]) === 1'bx) begin
                unknown++;
                $display("%s: output %0d unknown", name, index);
            end
        check({name, ": bias_en low"}, bias_en === 1'b0);
        check({name, ": cnt_rst_n low"}, cnt_rst_n === 1'b0);
        check({name, ": pre_en high"}, pre_en === 1'b1);
        check({name, ": ready low"}, ready === 1'b0);
    endtask

    task automatic check_done(input string name);
        check({name, ": bias_en high"}, bias_en === 1'b1);
        check({name, ": cnt_rst_n high"}, cnt_rst_n === 1'b1);
        check({name, ": pre_en low"}, pre_en === 1'b0);
        check({name, ": ready high"}, ready === 1'b1);
    endtask

    // Wait for ready or give up after LIMIT periods
    task automatic wait_ready();
        fork
            wait (ready === 1'b1);
            #((LIMIT + 1) * 2 * HALF);
        join_any
        disable fork;
    endtask

    // Stop a hung run
    initial begin
        #20_000_000;
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sequencer_tb timed out");
    end

    // Record the edge at which each output changes
    always @(posedge bias_en) bias_edge = edges;
    always @(posedge ready) ready_edge = edges;
    always @(posedge cnt_rst_n) release_edge = edges;
    always @(negedge pre_en) stop_edge = edges;

    // Start one wake-up from reset
    task automatic wake(input string name);
        edges = 0;
        bias_edge = -1;
        ready_edge = -1;
        release_edge = -1;
        stop_edge = -1;
        #5000 pd = 1'b0;
        #3300 run = 1'b1;
        wait_ready();
        #(8 * HALF);
        $display("%s: bias_en at edge %0d, ready at %0d, cnt_rst_n at %0d, pre_en low at %0d, %0d edges in all",
                 name, bias_edge, ready_edge, release_edge, stop_edge, edges);
        check({name, ": bias_en after two edges"}, bias_edge == 2);
        check({name, ": ready after settle"}, ready_edge == 2 + SETTLE);
        check({name, ": cnt_rst_n with ready"}, release_edge == ready_edge);
        check({name, ": pre_en with ready"}, stop_edge == ready_edge);
        check({name, ": seq_clk stopped"}, edges == ready_edge + LAG);
        check_done(name);
    endtask

    initial begin
        logic [5:0] state;
        int start;
        int slowest;
        int stopped;
        logic held;

        // Reset from unknown flops
        $display("reset from unknown state");
        #1 pd = 1'b1;
        #10;
        check_reset("reset");

        // Wake up from reset
        $display("wake-up from reset");
        wake("wake");

        // Assert pd with seq_clk stopped
        $display("asynchronous reset after done");
        run = 1'b0;
        pd = 1'b1;
        #10;
        check_reset("reset after done");

        // Assert pd halfway through the settle count
        $display("asynchronous reset during the count");
        edges = 0;
        pd = 1'b0;
        #1000 run = 1'b1;
        wait (edges == 8);
        #(HALF / 2) pd = 1'b1;
        #10;
        check_reset("reset during count");
        run = 1'b0;
        wait (!seq_clk);
        #(4 * HALF);
        check_reset("reset held");

        // Wake up again after the interrupted count
        $display("second wake-up");
        wake("second wake");

        // Start from every flop state with pd low
        // The state is deposited straight into the flops, as a supply ramp
        // would leave it. Icarus allows this although the flops belong to an
        // always_ff block.
        $display("start from all 64 states");
        slowest = 0;
        run = 1'b0;
        #(4 * HALF);
        for (int code = 0; code < 64; code++) begin
            state = code[5:0];
            stopped = stops;
            {dut.done, dut.armed, dut.first, dut.count} = state;
            #100;
            held = pre_en !== 1'b1 && !(bias_en === 1'b1 && cnt_rst_n === 1'b1);
            edges = 0;
            run = 1'b1;
            wait_ready();
            start = edges;
            #(8 * HALF);
            check($sformatf("state %b: done within %0d edges", state, LIMIT), start <= LIMIT);
            check($sformatf("state %b: seq_clk runs until bias_en and cnt_rst_n are high", state),
                  !held && stops == stopped);
            if (start > slowest)
                slowest = start;
            check_done($sformatf("state %b", state));
            run = 1'b0;
            wait (!seq_clk);
            #(2 * HALF);
        end

        $display("all states: done after %0d edges at most", slowest);

        check("no early stop", stops == 0);
        check("no unknown output", unknown == 0);
        $display("%0d unknown outputs", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer_tb failed");
        $finish;
    end

endmodule
