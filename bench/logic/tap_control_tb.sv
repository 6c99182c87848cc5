`timescale 1ns / 1ps

module tap_control_tb;

    logic sel0, sel1, fast, pd;
    logic on0, on1, on2, on3, run, boost;

    int failures = 0;
    int checks = 0;
    int expected_checks = 0;

    // pd high with sel and fast unknown, in part or whole, or floating
    logic [0:6][2:0] unknown_pins = {3'bxxx, 3'bxx0, 3'bx0x, 3'b0xx, 3'bzzz, 3'bz1x, 3'b1zx};

    tap_control dut (
        .sel0(sel0), .sel1(sel1), .fast(fast), .pd(pd),
        .on0(on0), .on1(on1), .on2(on2), .on3(on3),
        .run(run), .boost(boost)
    );

    // pins are {pd, fast, sel1, sel0}, outputs {boost, run, on3, on2, on1, on0}
    function automatic logic [5:0] reference(input logic [3:0] pins);
        if (pins[3])
            return 6'b000000;
        return {pins[2], 1'b1, 4'b0001 << pins[1:0]};
    endfunction

    task automatic apply(input logic [3:0] pins);
        {pd, fast, sel1, sel0} = pins;
        #1;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: pd=%b fast=%b sel1=%b sel0=%b -> boost=%b run=%b on=%b%b%b%b",
                 what, pd, fast, sel1, sel0, boost, run, on3, on2, on1, on0);
    endtask

    // icarus 13 gives 1 for $isunknown of a function call and a wrong $countones of a
    // concatenation, so both only ever see plain variables
    task automatic check(input string where);
        logic [5:0] actual;
        logic [3:0] channels;
        actual = {boost, run, on3, on2, on1, on0};
        channels = actual[3:0];

        checks++;
        if ($isunknown(actual))
            fail({where, ", unknown output"});
        else if (actual !== reference({pd, fast, sel1, sel0}))
            fail({where, ", outputs differ from the reference"});

        checks++;
        if (pd === 1'b1 && actual !== 6'b000000)
            fail({where, ", an output stays on with pd high"});

        checks++;
        if ($isunknown(channels) || $countones(channels) > 1)
            fail({where, ", more than one channel on"});
    endtask

    task automatic check_reset();
        logic [5:0] actual;
        actual = {boost, run, on3, on2, on1, on0};

        checks++;
        if ($isunknown(actual) || actual !== 6'b000000)
            fail("reset, pd high with unknown sel or fast");
    endtask

    // from one combination to another one pin at a time, checking every state passed
    task automatic walk(input logic [3:0] from, input logic [3:0] to, input bit sel0_first);
        logic [3:0] pins;
        int pin;
        pins = from;
        for (int step = 0; step < 4; step++) begin
            pin = sel0_first ? step : 3 - step;
            if (from[pin] != to[pin]) begin
                pins[pin] = to[pin];
                apply(pins);
                check($sformatf("%b to %b, %s", from, to, sel0_first ? "sel0 first" : "pd first"));
            end
        end
    endtask

    initial begin
        logic [3:0] changed;

        // reset
        pd = 1'b1;
        for (int i = 0; i < $size(unknown_pins, 1); i++) begin
            {fast, sel1, sel0} = unknown_pins[i];
            #1;
            check_reset();
        end
        expected_checks += $size(unknown_pins, 1);

        // every combination
        for (int pins = 0; pins < 16; pins++) begin
            apply(pins[3:0]);
            check($sformatf("combination %b", pins[3:0]));
            expected_checks += 3;
        end

        // every ordered transition, in both orders of change
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++)
                if (from != to) begin
                    apply(from[3:0]);
                    check($sformatf("start %b", from[3:0]));
                    walk(from[3:0], to[3:0], 1'b1);

                    apply(from[3:0]);
                    check($sformatf("start %b", from[3:0]));
                    walk(from[3:0], to[3:0], 1'b0);

                    changed = from[3:0] ^ to[3:0];
                    expected_checks += 3 * (2 + 2 * $countones(changed));
                end

        // a walk that skips a pin leaves the count short
        if (checks != expected_checks) begin
            failures++;
            $display("FAIL ran %0d checks, expected %0d", checks, expected_checks);
        end

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
