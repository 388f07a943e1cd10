// Wake-up sequencer

module hf_sequencer (
    input  logic seq_clk,
    input  logic pd,
    output logic bias_en,
    output logic cnt_rst_n,
    output logic pre_en,
    output logic ready
);

    // Release synchroniser, settle counter and done flag (six flops)
    logic       first;
    logic       armed;
    logic [2:0] count;
    logic       done;
    logic       step;
    logic       last;

    // first is the synchroniser's first stage until armed is set, and from
    // then on the settle count's least significant bit, stored inverted. While
    // armed is low nothing but armed samples first, so a metastable first
    // reaches no other flop.
    assign step = armed & ~first;
    assign last = step & (&count);

    always_ff @(posedge seq_clk or posedge pd) begin
        if (pd) begin
            first <= 1'b0;
            armed <= 1'b0;
            count <= 3'd0;
            done  <= 1'b0;
        end else begin
            first <= ~(armed & first);
            armed <= armed | first;
            if (step)
                count <= count + 3'd1;
            done <= done | last;
        end
    end

    // Decode every output from done so that no flop state can stop seq_clk
    // while the bias or the counter is still held off
    assign bias_en   = armed | done;
    assign cnt_rst_n = done;
    assign ready     = done;
    assign pre_en    = ~done;

endmodule
