// falran_apt: the adaptive proportion test of Falran's health logic (SP 800-90B, section 4.4.2),
// one submodule of falran_health ("Falran design", Health logic).
//
// Windows of WINDOW valid bits. B counts the bits equal to the window's first bit, that first bit
// included; hit is high for the valid bit that makes B reach CUTOFF (B saturates there), last for
// the valid bit that ends a window. A rising clk edge that samples rdy low is a power-down: the
// window is cleared, so the next valid bit opens a new one.

`timescale 1ns / 1ps
`default_nettype none

module falran_apt #(
    parameter int WINDOW = 1024,      // set by falran_health: SP 800-90B window for binary sources
    parameter int CUTOFF = 793        // set by falran_health: 1 + critbinom(1024, 2^-0.5, 1 - 2^-20)
) (
    input  wire  clk,                 // the health logic's clock; raw and rdy are sampled on its rising edge
    input  wire  rst_n,               // asynchronous clear, active low
    input  wire  rdy,                 // high: raw is a valid bit; low: power-down, the window is cleared
    input  wire  raw,                 // the raw bit
    output logic hit,                 // combinational: this valid bit brings B to CUTOFF
    output logic last                 // combinational: this valid bit is the window's last
);

    localparam int PW = $clog2(WINDOW);      // position in the window, 0 .. WINDOW - 1
    localparam int BW = $clog2(CUTOFF + 1);  // B, saturating at the cutoff

    logic          val;   // first bit of the current window
    logic [PW-1:0] pos;   // position of the next bit in the window; 0: the next bit opens one
    logic [BW-1:0] cnt;   // B: bits of the window equal to its first bit
    logic          open, same;
    logic [BW-1:0] cnt_d;

    always_comb begin
        open  = (pos == '0);
        same  = !open && (raw == val);
        cnt_d = open ? BW'(1)
              : !same ? cnt
              : (cnt == BW'(CUTOFF)) ? cnt : cnt + BW'(1);
        hit   = rdy && (cnt_d == BW'(CUTOFF));
        last  = rdy && (pos == PW'(WINDOW - 1));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            val <= 1'b0;
            pos <= '0;
            cnt <= '0;
        end else if (!rdy) begin
            val <= 1'b0;
            pos <= '0;
            cnt <= '0;
        end else begin
            if (open) val <= raw;
            pos <= last ? '0 : pos + PW'(1);
            cnt <= cnt_d;
        end
    end

endmodule

`default_nettype wire
