module pohsib (
`ifdef USE_POWER_PINS
    VDD,
    VSS,
`endif
    EN,
    RANGE,
    OESNK0,
    OESNK1,
    OESNK2,
    OESNK3,
    OESRC0,
    OESRC1,
    TRIM0,
    TRIM1,
    TRIM2,
    TRIM3,
    TRIM4,
    TRIM5,
    TRIM6,
    SNK0,
    SNK1,
    SNK2,
    SNK3,
    SRC0,
    SRC1
);

`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif
    input EN;
    input RANGE;
    input OESNK0;
    input OESNK1;
    input OESNK2;
    input OESNK3;
    input OESRC0;
    input OESRC1;
    input TRIM0;
    input TRIM1;
    input TRIM2;
    input TRIM3;
    input TRIM4;
    input TRIM5;
    input TRIM6;
    output SNK0;
    output SNK1;
    output SNK2;
    output SNK3;
    output SRC0;
    output SRC1;

endmodule
