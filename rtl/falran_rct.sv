// falran_rct: the repetition count test of Falran's health logic (SP 800-90B, section 4.4.1),
// one submodule of falran_health ("Falran design", Health logic).
//
// Counts the run of equal valid bits; hit is high for the valid bit that makes the run CUTOFF long.
// The run saturates at CUTOFF (the alarm it raises is held by falran_health). A rising clk edge
// that samples rdy low is a power-down: the run is cleared, so the next valid bit starts a new one.

`timescale 1ns / 1ps
`default_nettype none

module falran_rct #(
    parameter int CUTOFF = 41         // set by falran_health: 1 + 20 / H with H = 0.5
) (
    input  wire  clk,                 // the health logic's clock; raw and rdy are sampled on its rising edge
    input  wire  rst_n,               // asynchronous clear, active low
    input  wire  rdy,                 // high: raw is a valid bit; low: power-down, the run is cleared
    input  wire  raw,                 // the raw bit
    output logic hit                  // combinational: this valid bit ends a run of CUTOFF equal bits
);

    localparam int RW = $clog2(CUTOFF + 1);  // run length, saturating at the cutoff

    logic          val;   // value of the current run
    logic [RW-1:0] len;   // length of the current run; 0: no valid bit yet in this wake period
    logic          same;
    logic [RW-1:0] len_d;

    always_comb begin
        same  = (len != '0) && (raw == val);
        len_d = !same ? RW'(1) : (len == RW'(CUTOFF)) ? len : len + RW'(1);
        hit   = rdy && (len_d == RW'(CUTOFF));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            val <= 1'b0;
            len <= '0;
        end else if (!rdy) begin
            val <= 1'b0;
            len <= '0;
        end else begin
            val <= raw;
            len <= len_d;
        end
    end

endmodule

`default_nettype wire
