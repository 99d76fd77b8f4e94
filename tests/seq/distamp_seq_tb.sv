`timescale 1ps / 1ps

module distamp_seq_tb;

    localparam longint PERIOD = 10_000;
    localparam longint HALF = PERIOD / 2;

    // sequence as gated clock edges after release, the first edge being 1
    localparam int SYNC_STAGES      = 2;
    localparam int BIAS_CYCLES      = 0;
    localparam int PRECHARGE_CYCLES = 2;
    localparam int SETTLE_CYCLES    = 1;

    localparam int BIAS_EDGE          = SYNC_STAGES + 1;
    localparam int MODE_EDGE          = BIAS_EDGE;
    localparam int CAS_EN_EDGE        = BIAS_EDGE + BIAS_CYCLES;
    localparam int CAS_PRE_EDGE       = CAS_EN_EDGE + 1;
    localparam int CAS_PRE_FALL_EDGE  = CAS_PRE_EDGE + PRECHARGE_CYCLES;
    localparam int READY_EDGE         = CAS_PRE_FALL_EDGE + SETTLE_CYCLES;

    localparam int BIAS_EN  = 0;
    localparam int CAS_EN   = 1;
    localparam int CAS_PRE  = 2;
    localparam int READY    = 3;
    localparam int STEER_EN = 4;
    localparam int LP_EN    = 5;
    localparam int OUTPUTS  = 6;

    localparam int SEED = 130;
    localparam int RANDOM_WAKES = 40;
    localparam longint WATCHDOG = 200_000_000;

    logic clk = 1'b0;
    logic pd;
    logic gain_lo = 1'b0;
    logic lp = 1'b0;
    wire bias_en, cas_pre, cas_en, steer_en, lp_en, ready;

    int failures = 0;
    bit watching = 0;
    int seed = SEED;

    longint rise_at [OUTPUTS];
    longint fall_at [OUTPUTS];
    int rises [OUTPUTS];
    int falls [OUTPUTS];

    distamp_seq dut (
        .clk     (clk),
        .pd      (pd),
        .gain_lo (gain_lo),
        .lp      (lp),
        .bias_en (bias_en),
        .cas_pre (cas_pre),
        .cas_en  (cas_en),
        .steer_en(steer_en),
        .lp_en   (lp_en),
        .ready   (ready)
    );

    always #(HALF) clk = ~clk;

    function automatic string signal_name(input int index);
        case (index)
            BIAS_EN:  return "bias_en";
            CAS_EN:   return "cas_en";
            CAS_PRE:  return "cas_pre";
            STEER_EN: return "steer_en";
            LP_EN:    return "lp_en";
            default:  return "ready";
        endcase
    endfunction

    function automatic logic level(input int index);
        case (index)
            BIAS_EN:  return bias_en;
            CAS_EN:   return cas_en;
            CAS_PRE:  return cas_pre;
            STEER_EN: return steer_en;
            LP_EN:    return lp_en;
            default:  return ready;
        endcase
    endfunction

    function automatic string ns(input longint picoseconds);
        return $sformatf("%0.3f ns", picoseconds / 1000.0);
    endfunction

    task automatic fail(input string signal, input string message);
        failures++;
        $display("FAIL at %s: %s %s", ns($time), signal, message);
    endtask

    // output history
    task automatic note(input int index);
        logic value;
        value = level(index);
        if (value === 1'b1) begin
            rises[index]++;
            rise_at[index] = $time;
        end else if (value === 1'b0) begin
            falls[index]++;
            fall_at[index] = $time;
        end else if (watching) begin
            fail(signal_name(index), $sformatf("went to %b", value));
        end
    endtask

    always @(bias_en)  note(BIAS_EN);
    always @(cas_en)   note(CAS_EN);
    always @(cas_pre)  note(CAS_PRE);
    always @(ready)    note(READY);
    always @(steer_en) note(STEER_EN);
    always @(lp_en)    note(LP_EN);

    // precharge interlock, at every change of either signal
    always @(cas_pre or cas_en)
        if (watching && cas_pre !== 1'b0 && cas_en !== 1'b1)
            fail("cas_pre", $sformatf("is %b while cas_en is %b", cas_pre, cas_en));

    task automatic clear_history;
        for (int index = 0; index < OUTPUTS; index++) begin
            rises[index] = 0;
            falls[index] = 0;
            rise_at[index] = -1;
            fall_at[index] = -1;
        end
    endtask

    // time of gated edge number n after a release at release_at
    function automatic longint edge_time(input longint release_at, input bit clock_high, input int n);
        longint next_rise;
        next_rise = (release_at / PERIOD) * PERIOD + HALF;
        if (next_rise <= release_at) next_rise += PERIOD;
        if (clock_high)
            return n == 1 ? release_at : next_rise + (n - 2) * PERIOD;
        return next_rise + (n - 1) * PERIOD;
    endfunction

    // wait until the given phase after a rising clock edge, 0 < phase < PERIOD
    task automatic go_to_phase(input longint phase);
        longint target;
        target = ($time / PERIOD) * PERIOD + HALF + phase;
        while (target <= $time) target += PERIOD;
        #(target - $time);
    endtask

    task automatic expect_edge(input int index, input bit rising, input longint release_at,
                               input bit clock_high, input int n);
        longint expected;
        longint seen;
        int count;
        expected = edge_time(release_at, clock_high, n);
        seen = rising ? rise_at[index] : fall_at[index];
        count = rising ? rises[index] : falls[index];
        if (count != 1 || seen != expected)
            fail(signal_name(index), $sformatf("%s %0d times, last at %s, expected once at %s (edge %0d)",
                 rising ? "rose" : "fell", count, ns(seen), ns(expected), n));
    endtask

    // a mode output rises once at the load edge when its pin was high there, and never otherwise
    task automatic expect_mode(input int index, input logic pin, input longint release_at,
                               input bit clock_high);
        if (pin)
            expect_edge(index, 1, release_at, clock_high, MODE_EDGE);
        else if (rises[index] != 0)
            fail(signal_name(index), $sformatf("rose %0d times with its pin low at the load edge",
                 rises[index]));
    endtask

    task automatic expect_quiet(input string when);
        for (int index = 0; index < OUTPUTS; index++)
            if (rises[index] != 0 || level(index) !== 1'b0)
                fail(signal_name(index), $sformatf("is %b and rose %0d times %s",
                     level(index), rises[index], when));
    endtask

    // release pd at a phase after a rising clock edge and check the whole sequence. the pins are set
    // to modes, {lp, gain_lo}, at the release, or to their complement when late is set and to modes
    // 1 ps before the load edge. toggling set flips both pins 1 ps after the load edge and 1 ps on
    // either side of every later edge.
    task automatic wake(input longint phase, input logic [1:0] modes, input bit late, input bit toggling,
                        input bit report);
        longint release_at;
        longint load_at;
        longint end_at;
        bit clock_high;

        go_to_phase(phase);
        expect_quiet("in power-down");
        clear_history();
        {lp, gain_lo} = late ? ~modes : modes;
        pd = 1'b0;
        release_at = $time;
        clock_high = clk;
        load_at = edge_time(release_at, clock_high, MODE_EDGE);
        end_at = edge_time(release_at, clock_high, READY_EDGE) + 3 * PERIOD;

        if (late) begin
            #(load_at - 1 - $time);
            {lp, gain_lo} = modes;
        end
        #(load_at + 1 - $time);
        if (toggling) begin
            {lp, gain_lo} = ~{lp, gain_lo};
            for (int n = MODE_EDGE + 1; n < READY_EDGE + 3; n++) begin
                #(edge_time(release_at, clock_high, n) - 1 - $time);
                {lp, gain_lo} = ~{lp, gain_lo};
                #2;
                {lp, gain_lo} = ~{lp, gain_lo};
            end
        end
        #(end_at - $time);

        expect_edge(BIAS_EN, 1, release_at, clock_high, BIAS_EDGE);
        expect_edge(CAS_EN,  1, release_at, clock_high, CAS_EN_EDGE);
        expect_edge(CAS_PRE, 1, release_at, clock_high, CAS_PRE_EDGE);
        expect_edge(CAS_PRE, 0, release_at, clock_high, CAS_PRE_FALL_EDGE);
        expect_edge(READY,   1, release_at, clock_high, READY_EDGE);
        expect_mode(STEER_EN, modes[0], release_at, clock_high);
        expect_mode(LP_EN,    modes[1], release_at, clock_high);
        for (int index = 0; index < OUTPUTS; index++)
            if (index != CAS_PRE && falls[index] != 0)
                fail(signal_name(index), $sformatf("fell %0d times while awake", falls[index]));
        if ({lp_en, steer_en, ready, cas_pre, cas_en, bias_en} !== {modes, 4'b1011})
            fail("outputs", $sformatf({"read lp_en steer_en ready cas_pre cas_en bias_en = %b%b%b%b%b%b ",
                 "once awake, with modes %b"}, lp_en, steer_en, ready, cas_pre, cas_en, bias_en, modes));

        if (report)
            $display("release %s after a rising edge, modes %b: ready %s later", ns(phase), modes,
                     ns(rise_at[READY] - release_at));
    endtask

    // raise pd and check that every high output fell in that same time step
    task automatic sleep(input string step);
        logic [OUTPUTS-1:0] earlier;
        longint raised_at;

        for (int index = 0; index < OUTPUTS; index++) earlier[index] = level(index);
        clear_history();
        pd = 1'b1;
        raised_at = $time;
        #1;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (level(index) !== 1'b0)
                fail(signal_name(index), $sformatf("is %b 1 ps after pd rose %s", level(index), step));
            else if (earlier[index] === 1'b1 && fall_at[index] != raised_at)
                fail(signal_name(index), $sformatf("fell at %s, after pd rose at %s %s",
                     ns(fall_at[index]), ns(raised_at), step));
        end
    endtask

    // release at a phase with both pins high, then raise pd some time after gated edge number step
    // (0 is the release)
    task automatic interrupt(input longint release_phase, input int step, input longint delay);
        longint release_at;
        bit clock_high;
        string where;

        go_to_phase(release_phase);
        expect_quiet("in power-down");
        clear_history();
        {lp, gain_lo} = 2'b11;
        pd = 1'b0;
        release_at = $time;
        clock_high = clk;
        if (step > 0) #(edge_time(release_at, clock_high, step) - $time);
        #(delay);
        where = $sformatf("%s after edge %0d", ns(delay), step);
        sleep(where);
        #(3 * PERIOD);
        expect_quiet($sformatf("with pd high, raised %s", where));
    endtask

    // phase after a rising clock edge that the clock will be at after the delay, never on an edge
    function automatic longint phase_after(input longint delay);
        longint phase;
        phase = ($time + delay - HALF) % PERIOD;
        if (phase == 0 || phase == HALF) phase += 1;
        return phase;
    endfunction

    longint phases [] = '{1, 10, 100, 1_000, 2_500, 4_900, 4_999, 5_001, 5_100, 7_500, 9_900, 9_990, 9_999};
    longint mode_phases [] = '{1, 4_999, 5_001, 9_999};
    longint first_delays [] = '{1, 1_500, 2_999};
    longint step_delays [] = '{1, 2_500, 4_999, 5_001, 9_999};
    longint short_sleeps [] = '{1, 100, 1_000, 4_000, 12_000};
    logic [1:0] mode_chain [] = '{2'b00, 2'b11, 2'b01, 2'b10, 2'b00};

    initial begin
        clear_history();
        pd = 1'b0;
        #1;
        pd = 1'b1;
        #(2 * PERIOD);
        watching = 1;

        $display("fixed release phases");
        foreach (phases[index]) begin
            wake(phases[index], 2'b00, 0, 0, 1);
            sleep("after wake-up");
            #(2 * PERIOD);
        end

        // every mode with steady pins, with pins set just before the load edge, and with pins toggled
        // while awake, at phases near both clock edges; the pins stay high in power-down
        $display("modes latched at the load edge");
        for (int modes = 0; modes < 4; modes++)
            foreach (mode_phases[index]) begin
                wake(mode_phases[index], modes, 0, 0, index == 0);
                sleep("after wake-up");
                {lp, gain_lo} = 2'b11;
                #(2 * PERIOD);
                wake(mode_phases[index], modes, 1, 0, 0);
                sleep("after wake-up");
                wake(mode_phases[index], modes, 0, 1, 0);
                sleep("after wake-up");
                {lp, gain_lo} = 2'b11;
                #(2 * PERIOD);
            end

        // pins changed while awake act at the next wake-up, and only then
        $display("pins changed while awake");
        for (int index = 0; index + 1 < mode_chain.size(); index++) begin
            wake(2_000, mode_chain[index], 0, 0, 0);
            #(PERIOD / 3);
            {lp, gain_lo} = mode_chain[index + 1];
            #(2 * PERIOD);
            if ({lp_en, steer_en} !== mode_chain[index])
                fail("modes", $sformatf("read %b%b after the pins changed to %b while awake, expected %b",
                     lp_en, steer_en, mode_chain[index + 1], mode_chain[index]));
            sleep("after wake-up");
            #(PERIOD / 2);
        end

        // the release at 7 ns leaves 3 ns to the first edge
        $display("pd raised at every step");
        foreach (first_delays[index])
            interrupt(7_000, 0, first_delays[index]);
        for (int step = 1; step <= READY_EDGE + 1; step++)
            foreach (step_delays[index])
                interrupt(7_000, step, step_delays[index]);

        $display("repeated wakes with short sleeps");
        foreach (short_sleeps[index]) begin
            wake(2_000, 2'b11, 0, 0, 0);
            sleep("after wake-up");
            wake(phase_after(short_sleeps[index]), 2'b01, 0, 0, 0);
            sleep("after wake-up");
            wake(phase_after(short_sleeps[index]), 2'b10, 0, 0, 0);
            sleep("after wake-up");
        end

        $display("%0d wakes at random phases and modes, seed %0d", RANDOM_WAKES, SEED);
        for (int count = 0; count < RANDOM_WAKES; count++) begin
            longint phase;
            logic [1:0] modes;
            phase = 1 + $unsigned($random(seed)) % (PERIOD - 1);
            if (phase == HALF) phase += 1;
            modes = $random(seed);
            wake(phase, modes, 0, count % 2, 0);
            sleep("after wake-up");
            {lp, gain_lo} = $random(seed);
            #(1 + $unsigned($random(seed)) % (3 * PERIOD));
        end

        watching = 0;
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("watchdog: the bench did not finish within %s", ns(WATCHDOG));
        $fatal(1);
    end

endmodule
