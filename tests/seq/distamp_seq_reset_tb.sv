`timescale 1ps / 1ps

module distamp_seq_reset_tb;

    localparam longint PERIOD = 10_000;
    localparam longint HALF = PERIOD / 2;
    localparam longint SETTLE = 1_000;
    localparam longint HOLD = 3 * PERIOD;

    logic clk = 1'b0;
    logic pd;
    wire bias_en, cas_pre, cas_en, steer_en, lp_en, ready;

    int unknown = 0;

    // both mode pins high, so that a mode register which ignored pd would show
    distamp_seq dut (
        .clk     (clk),
        .pd      (pd),
        .gain_lo (1'b1),
        .lp      (1'b1),
        .bias_en (bias_en),
        .cas_pre (cas_pre),
        .cas_en  (cas_en),
        .steer_en(steer_en),
        .lp_en   (lp_en),
        .ready   (ready)
    );

    always #(HALF) clk = ~clk;

    // outputs that are not known and low, each counted once a trial
    task automatic check(input string trial);
        logic [5:0] outputs;
        logic [5:0] counted;
        counted = '0;
        repeat (2) begin
            outputs = {lp_en, steer_en, ready, cas_pre, cas_en, bias_en};
            for (int index = 0; index < 6; index++)
                if (outputs[index] !== 1'b0 && !counted[index]) begin
                    counted[index] = 1'b1;
                    unknown++;
                    $display({"FAIL at %0.3f ns: output %0d of {lp_en, steer_en, ready, cas_pre, cas_en, ",
                              "bias_en} is %b, %s"}, $time / 1000.0, 5 - index, outputs[index], trial);
                end
            #(HOLD);
        end
    endtask

    // every flop unknown with pd low and the clock running, then pd rises at a phase
    task automatic trial(input longint phase);
        longint target;
        force dut.sync_first = 1'bx;
        force dut.sync_second = 1'bx;
        force dut.state = 'x;
        force dut.count = 'x;
        force dut.steer_en = 1'bx;
        force dut.lp_en = 1'bx;
        pd = 1'b0;
        #(3 * PERIOD);
        target = ($time / PERIOD) * PERIOD + HALF + phase;
        while (target <= $time) target += PERIOD;
        #(target - $time);
        release dut.sync_first;
        release dut.sync_second;
        release dut.state;
        release dut.count;
        release dut.steer_en;
        release dut.lp_en;
        pd = 1'b1;
        #(SETTLE);
        check($sformatf("pd raised %0.3f ns after a rising edge", phase / 1000.0));
    endtask

    longint phases [] = '{1, 2_500, 4_999, 5_001, 7_500, 9_999};

    initial begin
        // from power-up, pd rises before the first clock edge at 5 ns
        pd = 1'b0;
        #(2_000);
        pd = 1'b1;
        #(SETTLE);
        check("pd raised 2 ns after power-up");

        foreach (phases[index])
            trial(phases[index]);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
