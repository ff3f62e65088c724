// falran_health: the SP800-90B health tests of Falran's raw bit ("Falran design", Health logic).
//
// Interface ("Falran design", Modes): at a rising clk edge where rdy is high, raw is the bit the macro
// captured at the previous falling edge; while rdy is low the macro clamps raw to 0. raw and rdy are
// sampled together on the rising clk edge, with no synchroniser (design review D2), so a clamped 0 is
// never marked valid: valid is the sampled rdy, bit the sampled raw.
//
// Tests, for a claimed min-entropy H = 0.5 bit per raw bit at a false-alarm rate of 2^-20
// (SP 800-90B, sections 4.4.1 and 4.4.2), on valid bits only, one submodule each (rtl/falran_rct.sv,
// rtl/falran_apt.sv); this module sets their cutoffs and holds alarm and ready:
//   RCT  repetition count test: alarm when a run of equal bits reaches RCT_CUTOFF = 1 + 20 / 0.5 = 41.
//   APT  adaptive proportion test: windows of APT_WINDOW = 1024 valid bits; B counts the bits equal to
//        the window's first bit, that first bit included; alarm when B reaches APT_CUTOFF =
//        1 + critbinom(1024, 2^-0.5, 1 - 2^-20) = 793, the value printed by tools/apt_cutoff.py
//        (scipy.stats.binom, exact); the cocotb bench checks this parameter against the script.
//
// Wake periods. The logic's wake period is the run of rising clk edges that sample rdy high. An edge
// that samples rdy low is a power-down: it clears both tests' counters, alarm and ready, so the next
// valid bit starts a new run and a new window. rst_n (asynchronous, active low) does the same.
// A window passes when it ends with neither test alarmed in it; ready rises at the end of the first
// passing window of a wake period. Any alarm clears ready and holds it low, and holds alarm high, until
// the next power-down or reset (second review, case 3): a user may gate on ready alone. Alarm and ready
// change on the same edge that presents the bit deciding them on bit/valid. With the clock stopped in
// power-down, alarm holds until the first edge that runs (the macro's rdy is then low) or rst_n.
//
// Port name: the design chapter ("Falran design", Health logic) names the output `bit`, a SystemVerilog keyword. It is kept as the
// escaped identifier `\bit ` (the space ends the name). It passes Icarus (-g2012), Yosys read_slang
// and the lint of Verilator (a comment line must not start with that tool's name: it reads it as a
// pragma). A netlist, a Verilog instance (.\bit (x)) and a cocotb handle (dut._id("bit",
// extended=False)) see the plain name bit.

`timescale 1ns / 1ps
`default_nettype none

module falran_health #(
    parameter int RCT_CUTOFF = 41,    // 1 + ceil(-log2(2^-20) / H) with H = 0.5
    parameter int APT_WINDOW = 1024,  // SP 800-90B window for binary sources
    parameter int APT_CUTOFF = 793    // tools/apt_cutoff.py: 1 + critbinom(1024, 2^-0.5, 1 - 2^-20)
) (
    input  wire clk,     // the macro's clk; raw and rdy are sampled on its rising edge
    input  wire rst_n,   // asynchronous clear, active low: counters, alarm and ready
    input  wire raw,     // the macro's raw bit (clamped to 0 while rdy is low)
    input  wire rdy,     // the macro's rdy: high, raw is a valid bit; low, power-down
    output wire \bit ,   // raw as sampled at the last edge
    output wire valid,   // rdy as sampled at the last edge: bit is a valid raw bit
    output wire alarm,   // a test alarmed in this wake period; held until power-down or rst_n
    output wire ready    // the first window of this wake period passed and no test has alarmed
);

    // The sampled interface: the only flops that raw and rdy reach outside the tests' next state.
    logic bit_q, valid_q;
    logic alarm_q, ready_q;

    // The two tests (one module each); their hits are for the valid bit at this edge.
    logic rct_hit, apt_hit, apt_last, alarm_d;

    falran_rct #(.CUTOFF(RCT_CUTOFF)) rct (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .raw(raw), .hit(rct_hit)
    );

    falran_apt #(.WINDOW(APT_WINDOW), .CUTOFF(APT_CUTOFF)) apt (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .raw(raw), .hit(apt_hit), .last(apt_last)
    );

    assign alarm_d = alarm_q || rct_hit || apt_hit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_q   <= 1'b0;
            valid_q <= 1'b0;
            alarm_q <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            bit_q   <= raw;
            valid_q <= rdy;
            if (!rdy) begin
                // Power-down: the wake period ends (the tests clear their run and window too).
                alarm_q <= 1'b0;
                ready_q <= 1'b0;
            end else begin
                alarm_q <= alarm_d;
                // A window that ends with no alarm in the wake period so far is a passing window.
                if (alarm_d) ready_q <= 1'b0;
                else if (apt_last) ready_q <= 1'b1;
            end
        end
    end

    assign \bit  = bit_q;
    assign valid = valid_q;
    assign alarm = alarm_q;
    assign ready = ready_q;

endmodule

`default_nettype wire
