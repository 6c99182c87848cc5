`timescale 1ns / 1ps

module tap_control_tb;

    logic sel0, sel1, fast, pd, chop, clk;
    logic on0, on1, on2, on3, run, boost, en, ch, chb;

    int failures = 0;
    int checks = 0;
    int expected_checks = 0;

    // clock period, and each sample's delay after an edge
    localparam realtime PERIOD = 10.0;
    localparam realtime SAMPLE = 1.0;

    // {chop, clk, fast, sel1, sel0} unknown or floating, with pd high
    logic [0:11][4:0] unknown_pins = {5'bxxxxx, 5'bxxxx0, 5'bxxx0x, 5'bxx0xx, 5'bx0xxx, 5'b0xxxx,
                                      5'b1x0xx, 5'bx1x00, 5'bzzzzz, 5'bz1z1x, 5'b1z0zx, 5'bxz1xz};

    // clock steps with pd high, known and unknown
    logic [0:7] clock_steps = {1'b1, 1'bx, 1'b0, 1'bz, 1'b1, 1'b0, 1'bx, 1'b1};

    tap_control dut (
        .sel0(sel0), .sel1(sel1), .fast(fast), .pd(pd), .chop(chop), .clk(clk),
        .on0(on0), .on1(on1), .on2(on2), .on3(on3), .run(run), .boost(boost),
        .en(en), .ch(ch), .chb(chb)
    );

    // pins are {pd, chop, fast, sel1, sel0}, outputs {en, boost, run, on3, on2, on1, on0}
    function automatic logic [6:0] reference(input logic [4:0] pins);
        if (pins[4])
            return 7'b0000000;
        return {pins[3] & ~pins[2], pins[2], 1'b1, 4'b0001 << pins[1:0]};
    endfunction

    // changes of ch, and its last edges
    int ch_changes = 0;
    realtime ch_rose = -1.0, ch_fell = -1.0, ch_rose_before = -1.0;

    always @(ch) begin
        ch_changes++;
        if (ch === 1'b1) begin
            ch_rose_before = ch_rose;
            ch_rose = $realtime;
        end else if (ch === 1'b0)
            ch_fell = $realtime;
    end

    task automatic apply(input logic [4:0] pins);
        {pd, chop, fast, sel1, sel0} = pins;
        #1;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: pd=%b chop=%b fast=%b sel1=%b sel0=%b clk=%b -> en=%b boost=%b run=%b on=%b%b%b%b ch=%b chb=%b",
                 what, pd, chop, fast, sel1, sel0, clk, en, boost, run, on3, on2, on1, on0, ch, chb);
    endtask

    // icarus 13 gives 1 for $isunknown of a function call and a wrong $countones of a
    // concatenation, so both only ever see plain variables
    task automatic check(input string where);
        logic [6:0] actual;
        logic [3:0] channels;
        logic [1:0] phases;
        actual = {en, boost, run, on3, on2, on1, on0};
        channels = actual[3:0];
        phases = {ch, chb};

        checks++;
        if ($isunknown(actual) || $isunknown(phases))
            fail({where, ", unknown output"});
        else if (actual !== reference({pd, chop, fast, sel1, sel0}))
            fail({where, ", outputs differ from the reference"});

        checks++;
        if (pd === 1'b1 && actual !== 7'b0000000)
            fail({where, ", an output stays on with pd high"});

        checks++;
        if ($isunknown(channels) || $countones(channels) > 1)
            fail({where, ", more than one channel on"});
    endtask

    task automatic check_reset(input string where);
        logic [8:0] actual;
        actual = {en, boost, run, on3, on2, on1, on0, ch, chb};

        checks++;
        if ($isunknown(actual) || actual !== 9'b000000001)
            fail({where, ", pd high with unknown inputs"});
    endtask

    // straight position
    task automatic check_straight(input string where);
        logic [1:0] phases;
        phases = {ch, chb};

        checks++;
        if ($isunknown(phases) || phases !== 2'b01)
            fail({where, ", phases not in the straight position"});
    endtask

    // sample after an edge while the divider runs: ch changes once on a rising edge, never on a falling one
    task automatic check_running(input string where, input logic expected_ch, input int changes_before);
        logic [1:0] phases;
        phases = {ch, chb};
        check(where);

        checks++;
        if ($isunknown(phases) || ch === chb)
            fail({where, ", ch and chb not complementary"});

        checks++;
        if (ch !== expected_ch || ch_changes - changes_before != (clk === 1'b1 ? 1 : 0))
            fail({where, $sformatf(", ch changed %0d times on this edge, expected ch=%b", ch_changes - changes_before, expected_ch)});
    endtask

    // one clock period with en low
    task automatic stopped_period(input string where);
        clk = 1'b1;
        #SAMPLE;
        check(where);
        check_straight({where, ", after the rising edge"});
        #(PERIOD / 2 - SAMPLE);
        clk = 1'b0;
        #SAMPLE;
        check(where);
        check_straight({where, ", after the falling edge"});
        #(PERIOD / 2 - SAMPLE);
    endtask

    // one clock period with the divider running
    task automatic running_period(input string where, inout logic expected_ch);
        int count;
        count = ch_changes;
        clk = 1'b1;
        expected_ch = ~expected_ch;
        #SAMPLE;
        check_running({where, ", after the rising edge"}, expected_ch, count);
        #(PERIOD / 2 - SAMPLE);
        count = ch_changes;
        clk = 1'b0;
        #SAMPLE;
        check_running({where, ", after the falling edge"}, expected_ch, count);
        #(PERIOD / 2 - SAMPLE);
    endtask

    // duty cycle over the last two clock periods
    task automatic check_duty(input string where);
        checks++;
        if (ch_rose < 0 || ch_fell < 0 || ch_rose_before < 0)
            fail({where, ", ch has not risen twice and fallen yet"});
        else if (ch_rose - ch_rose_before != 2 * PERIOD)
            fail({where, $sformatf(", ch period %0.3f ns, expected %0.3f ns", ch_rose - ch_rose_before, 2 * PERIOD)});
        else if ((ch_fell > ch_rose ? ch_fell - ch_rose : ch_rose - ch_fell) != PERIOD)
            fail({where, $sformatf(", ch high or low for %0.3f ns of a %0.3f ns period, not half",
                                   ch_fell > ch_rose ? ch_fell - ch_rose : ch_rose - ch_fell, 2 * PERIOD)});
    endtask

    // from one combination to another one pin at a time, checking every state passed
    task automatic walk(input logic [4:0] from, input logic [4:0] to, input bit sel0_first);
        logic [4:0] pins;
        int pin;
        pins = from;
        for (int step = 0; step < 5; step++) begin
            pin = sel0_first ? step : 4 - step;
            if (from[pin] != to[pin]) begin
                pins[pin] = to[pin];
                apply(pins);
                check($sformatf("%b to %b, %s", from, to, sel0_first ? "sel0 first" : "pd first"));
            end
        end
    endtask

    // divider stopped by one pin of {pd, chop, fast} at a given ch and clk, then restarted
    task automatic stop_and_restart(input int pin, input logic stop_at_ch, input logic stop_at_clk,
                                    input logic [1:0] sel);
        logic [4:0] running, stopped;
        logic expected_ch;
        int count;
        string where;
        where = $sformatf("stop by %s at ch=%b clk=%b", pin == 4 ? "pd rising" : pin == 3 ? "chop falling" : "fast rising",
                          stop_at_ch, stop_at_clk);
        running = {1'b0, 1'b1, 1'b0, sel};
        stopped = running;
        stopped[pin] = ~running[pin];

        // start between edges
        clk = 1'b0;
        apply(running);
        check({where, ", start"});
        check_straight({where, ", en risen, no edge yet"});
        expected_ch = 1'b0;
        for (int i = 0; i < 4; i++)
            running_period({where, ", running"}, expected_ch);
        check_duty({where, ", running"});
        expected_checks += 3 + 1 + 4 * 2 * 5 + 1;

        // run to the chosen phase and clock level
        if (expected_ch !== (stop_at_clk ? ~stop_at_ch : stop_at_ch)) begin
            running_period({where, ", running"}, expected_ch);
            expected_checks += 2 * 5;
        end
        if (stop_at_clk) begin
            count = ch_changes;
            clk = 1'b1;
            expected_ch = ~expected_ch;
            #SAMPLE;
            check_running({where, ", last rising edge"}, expected_ch, count);
            expected_checks += 5;
        end
        checks++;
        if (ch !== stop_at_ch || clk !== stop_at_clk)
            fail({where, ", the stop came at another phase than planned"});
        expected_checks += 1;
        {pd, chop, fast, sel1, sel0} = stopped;
        #SAMPLE;
        check({where, ", stopped"});
        check_straight({where, ", stopped"});
        expected_checks += 3 + 1;

        // the oscillator stops late, so the clock runs on
        clk = 1'b0;
        #(PERIOD / 2);
        for (int i = 0; i < 3; i++)
            stopped_period({where, ", stopped, clock running"});
        expected_checks += 3 * 2 * 4;

        // restart, ch rising first
        apply(running);
        check({where, ", restarted"});
        check_straight({where, ", restarted, no edge yet"});
        expected_ch = 1'b0;
        for (int i = 0; i < 4; i++)
            running_period({where, ", restarted"}, expected_ch);
        check_duty({where, ", restarted"});
        expected_checks += 3 + 1 + 4 * 2 * 5 + 1;

        // park
        clk = 1'b0;
        chop = 1'b0;
        #SAMPLE;
        check_straight({where, ", parked"});
        expected_checks += 1;
    endtask

    initial begin
        logic [4:0] changed;

        // reset
        pd = 1'b1;
        for (int i = 0; i < $size(unknown_pins, 1); i++) begin
            {chop, clk, fast, sel1, sel0} = unknown_pins[i];
            #1;
            check_reset($sformatf("reset, pattern %0d", i));
        end
        expected_checks += $size(unknown_pins, 1);

        // clock edges in reset
        {chop, fast, sel1, sel0} = 4'bxxxx;
        for (int i = 0; i < $size(clock_steps, 1); i++) begin
            clk = clock_steps[i];
            #1;
            check_reset($sformatf("reset, clock step %0d, chop unknown", i));
        end
        {chop, fast, sel1, sel0} = 4'b1010;
        for (int i = 0; i < $size(clock_steps, 1); i++) begin
            clk = clock_steps[i];
            #1;
            check_reset($sformatf("reset, clock step %0d, chop high", i));
        end
        expected_checks += 2 * $size(clock_steps, 1);

        // every combination and every ordered transition, with clk still
        clk = 1'b0;
        for (int pins = 0; pins < 32; pins++) begin
            apply(pins[4:0]);
            check($sformatf("combination %b", pins[4:0]));
            check_straight($sformatf("combination %b", pins[4:0]));
            expected_checks += 4;
        end

        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++)
                if (from != to) begin
                    apply(from[4:0]);
                    check($sformatf("start %b", from[4:0]));
                    walk(from[4:0], to[4:0], 1'b1);

                    apply(from[4:0]);
                    check($sformatf("start %b", from[4:0]));
                    walk(from[4:0], to[4:0], 1'b0);

                    changed = from[4:0] ^ to[4:0];
                    expected_checks += 3 * (2 + 2 * $countones(changed));
                end
        check_straight("after every transition without a clock edge");
        expected_checks += 1;

        // clock running with en low
        for (int pins = 0; pins < 32; pins++)
            if (reference(pins[4:0]) >> 6 == 0) begin
                apply(pins[4:0]);
                stopped_period($sformatf("en low in combination %b, clock running", pins[4:0]));
                expected_checks += 2 * 4;
            end

        // stops and restarts
        for (int pin = 2; pin <= 4; pin++)
            for (int at_ch = 0; at_ch < 2; at_ch++)
                for (int at_clk = 0; at_clk < 2; at_clk++)
                    stop_and_restart(pin, at_ch[0], at_clk[0], 2'(pin + at_ch + 2 * at_clk));

        // a skipped check leaves the count short
        if (checks != expected_checks) begin
            failures++;
            $display("FAIL ran %0d checks, expected %0d", checks, expected_checks);
        end

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
