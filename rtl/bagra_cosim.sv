// bagra_cosim: bagra_logic as one Icarus simulation inside ngspice (XSPICE d_cosim,
// simulation="ivlng"). Not part of the product: it only packs the ports into vectors and
// dumps a VCD of bagra_logic for the power script.
//
// ngspice's Icarus shim (ivlng) takes the top module's ports in declaration order and each
// vector MSB first, and holds each vector in one 32-bit word, so no port may be wider than
// 32 bits (a 38-bit vector puts its bits 37:32 on bits 5:0). The inputs are therefore two
// vectors, control then thermometer, and the d_cosim instance lists its inputs as
//   din_ctl[6] ... din_ctl[0], din_therm[31] ... din_therm[1]
// and its outputs as dout[6] ... dout[0]:
//   din_ctl   = {clk, rst_n, en, test_mode, test_start, scan_clk, scan_en}
//   din_therm = therm[31:1]
//   dout      = {d[4:0], en_analog, scan_out}
//
// Each input reaches its bridge through a kit sg13g2_inv_1 (the real load and edge of a
// logic input), so the bridge carries the complement. With INVERTED_INPUTS = 1 (the
// default) the wrapper inverts every input back; compile with
// -P bagra_cosim.INVERTED_INPUTS=0 where the bridges read the signals themselves.
//
// The VCD goes to bagra_logic.vcd in ngspice's working folder, or to the file named by
// the plusarg +vcd=PATH (after the .vvp file in sim_args); +novcd writes none. Its scope
// is bagra_cosim.u_logic.
`timescale 1ps / 1ps

module bagra_cosim #(
    parameter bit INVERTED_INPUTS = 1'b1
) (
    input  logic [6:0]  din_ctl,
    input  logic [31:1] din_therm,
    output logic [6:0]  dout
);

    logic [6:0]  ctl;
    logic [31:1] therm;
    logic [4:0]  d;
    logic        en_analog;
    logic        scan_out;

    assign ctl   = INVERTED_INPUTS ? ~din_ctl   : din_ctl;
    assign therm = INVERTED_INPUTS ? ~din_therm : din_therm;

    bagra_logic u_logic (
        .clk        (ctl[6]),
        .rst_n      (ctl[5]),
        .en         (ctl[4]),
        .test_mode  (ctl[3]),
        .test_start (ctl[2]),
        .scan_clk   (ctl[1]),
        .scan_en    (ctl[0]),
        .therm      (therm),
        .d          (d),
        .en_analog  (en_analog),
        .scan_out   (scan_out)
    );

    assign dout = {d, en_analog, scan_out};

    // Waveform dump for OpenSTA's read_vcd (simulation only).
    reg [8*512-1:0] vcd_file;
    initial begin
        if (!$test$plusargs("novcd")) begin
            if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "bagra_logic.vcd";
            $dumpfile(vcd_file);
            $dumpvars(0, u_logic);
        end
    end

endmodule
