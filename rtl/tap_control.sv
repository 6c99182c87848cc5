module tap_control (
    input  logic sel0,
    input  logic sel1,
    input  logic fast,
    input  logic pd,
    input  logic chop,
    input  logic clk,
    output logic on0,
    output logic on1,
    output logic on2,
    output logic on3,
    output logic run,
    output logic boost,
    output logic en,
    output logic ch,
    output logic chb
);

    // every output is an AND with ~pd, so an unknown sel or fast still
    // resolves to 0 in simulation while pd is asserted
    assign run   = ~pd;
    assign boost = fast & ~pd;

    // channel decode
    assign on0 = ~sel1 & ~sel0 & ~pd;
    assign on1 = ~sel1 &  sel0 & ~pd;
    assign on2 =  sel1 & ~sel0 & ~pd;
    assign on3 =  sel1 &  sel0 & ~pd;

    // chopper enable, low-power mode only
    assign en = chop & ~fast & ~pd;

    // clk divided by 2. the flops hold both phases inverted and each phase leaves through an
    // inverter of its own, so that a rising phase and the falling one pass the same cells.
    // the reset is asynchronous because clk stops once en falls, and it leaves the chopper
    // straight (ch low, chb high)
    logic ch_n, chb_n;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            ch_n  <= 1'b1;
            chb_n <= 1'b0;
        end else begin
            ch_n  <= ~ch_n;
            chb_n <= ch_n;
        end

    tap_control_phase phase_ch  (.q_n(ch_n),  .phase(ch));
    tap_control_phase phase_chb (.q_n(chb_n), .phase(chb));

endmodule

// kept apart until the flops are mapped, which would otherwise hand each phase the flop's own
// inverted output, much slower to rise than to fall
module tap_control_phase (
    input  logic q_n,
    output logic phase
);

    assign phase = ~q_n;

endmodule
