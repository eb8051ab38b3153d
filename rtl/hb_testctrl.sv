// ============================================================================
// hb_testctrl.sv : test-mode decode with break before make
// ============================================================================

module hb_testctrl (
    input  logic       tclk,
    input  logic       trst_n,
    input  logic       tmode,
    input  logic [1:0] tsel,
    output logic       in_norm,
    output logic       in_test,
    output logic [3:0] tap_en
);

    // Reset synchroniser
    // Every flop is cleared by trst_n itself, which the pad pull-down holds
    // low while vddd ramps, so no flop waits for another flop's output to be
    // reset at power-up. The release is synchronised at the input instead:
    // the input synchronisers load zero until two tclk edges after trst_n
    // rises, and until then every later flop loads its own reset value.
    logic [1:0] reset_sync;
    logic       running;

    always_ff @(posedge tclk or negedge trst_n)
        if (!trst_n) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // Input synchronisers
    logic [2:0] setting_meta;
    logic [2:0] setting;

    always_ff @(posedge tclk or negedge trst_n)
        if (!trst_n) begin
            setting_meta <= 3'b000;
            setting      <= 3'b000;
        end else begin
            setting_meta <= running ? {tmode, tsel} : 3'b000;
            setting      <= setting_meta;
        end

    // Decode
    // Enable vector order: in_norm, in_test, tap_en[3:0]
    logic [5:0] target;

    assign target = setting[2] ? {2'b01, 4'b0001 << setting[1:0]} : 6'b100000;

    // Break before make
    // A new target first clears every enable for one cycle. tsel is ignored in
    // normal mode, so a tsel change there is no change and causes no break. A
    // target that moves again during the break is taken right after it.
    logic [5:0] enables;
    logic       make;

    assign make = (enables == 6'b000000) || (enables == target);

    always_ff @(posedge tclk or negedge trst_n)
        if (!trst_n)  enables <= 6'b100000;
        else          enables <= make ? target : 6'b000000;

    assign {in_norm, in_test, tap_en} = enables;

endmodule
