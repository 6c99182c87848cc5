module tap_control (
    input  logic sel0,
    input  logic sel1,
    input  logic fast,
    input  logic pd,
    output logic on0,
    output logic on1,
    output logic on2,
    output logic on3,
    output logic run,
    output logic boost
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

endmodule
