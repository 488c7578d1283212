// pinclock_regs: the serial port and the registers (pinclock: architecture, section Logic; the
// map is in the logic's notes and in sw/pinclock_regs.h). SPI mode 0, sclk <= 10 MHz, all three
// pins sampled by clk through two flops. A frame is 16 bits, most significant first, while csn is
// low: R/W (1 = read), a 7-bit address, 8 bits of data. A read's data leaves on sdo from the
// falling sclk edge after the address (bits 7..0 for the master's rising edges 9..16); a write
// takes effect at the 16th rising edge. A shorter frame does nothing; bits past 16 are ignored.
// While busy, a write to CTRL, BAND, FING or CALCFG (whose windows the running sequence uses) is
// ignored and sets busy_write; STATUS and STATUS2 (write 1 to clear) are written at any time.
`timescale 1ps/1fs
`default_nettype none
module pinclock_regs
  import pinclock_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sclk,          // synchronised
  input  logic       csn,           // synchronised
  input  logic       sdi,           // synchronised
  output logic       sdo,
  // controls
  output logic       start,         // one cycle: CTRL written with start and pll_en
  output logic       stop,          // one cycle: CTRL written with pll_en = 0
  output logic       manual,
  output logic       auto_recal,
  output logic       amp_track,
  output logic [5:0] calcfg,        // [1:0] settle, [3:2] band window, [5:4] lock window
  output logic [3:0] band_reg,      // manual band
  output logic [3:0] fing_reg,      // manual finger code
  output logic       clr_lol,       // one cycle each: write 1 to clear
  output logic       clr_amp_low,
  // state
  input  logic       busy,
  input  logic [7:0] status,
  input  logic       no_clk,
  input  logic       cal_done,
  input  logic [3:0] step,
  input  logic [3:0] band,          // the codes at the pins
  input  logic [3:0] fing
);
  logic        sclk_last;
  logic [4:0]  bits;                 // bits received in this frame
  logic [14:0] frame;                // the last 15 bits received
  logic        pll_en;
  logic [7:0]  rdata;
  logic        busy_write;

  logic        rise, fall;
  logic [15:0] frame_n;              // the frame with this rising edge's bit
  assign rise    = sclk && !sclk_last;
  assign fall    = !sclk && sclk_last;
  assign frame_n = {frame[14:0], sdi};

  // the register read at an address
  function automatic logic [7:0] read_reg(input logic [6:0] a);
    case (a)
      A_ID:      return ID_VALUE;
      A_CTRL:    return {3'b000, amp_track, auto_recal, manual, pll_en, 1'b0};
      A_BAND:    return {4'h0, band};
      A_FING:    return {4'h0, fing};
      A_STATUS:  return status;
      A_CALCFG:  return {2'b00, calcfg};
      A_STATUS2: begin
        logic [7:0] s2;
        s2 = {step, 4'h0};
        s2[S2_BUSY]       = busy;
        s2[S2_BUSY_WRITE] = busy_write;
        s2[S2_NO_CLK]     = no_clk;
        s2[S2_CAL_DONE]   = cal_done;
        return s2;
      end
      default:   return 8'h00;
    endcase
  endfunction

  // a write frame completes with this edge
  logic        wr;
  logic [6:0]  waddr;
  logic [7:0]  wdata;
  logic        guarded;              // CTRL, BAND, FING, CALCFG
  assign wr      = rise && !csn && bits == 5'd15 && !frame_n[15];
  assign waddr   = frame_n[14:8];
  assign wdata   = frame_n[7:0];
  assign guarded = waddr == A_CTRL || waddr == A_BAND || waddr == A_FING || waddr == A_CALCFG;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sclk_last <= 1'b0; bits <= '0; frame <= '0; rdata <= '0; sdo <= 1'b0;
      pll_en <= 1'b0; manual <= 1'b0; auto_recal <= 1'b0; amp_track <= 1'b0;
      calcfg <= '0; band_reg <= 4'd8; fing_reg <= 4'd15; busy_write <= 1'b0;
      start <= 1'b0; stop <= 1'b0; clr_lol <= 1'b0; clr_amp_low <= 1'b0;
    end else begin
      sclk_last   <= sclk;
      start       <= 1'b0;
      stop        <= 1'b0;
      clr_lol     <= 1'b0;
      clr_amp_low <= 1'b0;
      if (csn) begin
        bits <= '0;
        sdo  <= 1'b0;
      end else begin
        if (rise && bits != 5'd16) begin
          frame <= frame_n[14:0];
          bits  <= bits + 5'd1;
          if (bits == 5'd7) rdata <= frame_n[7] ? read_reg(frame_n[6:0]) : 8'h00;
        end
        if (fall) sdo <= (bits >= 5'd8 && bits <= 5'd15) ? rdata[3'd7 - bits[2:0]] : 1'b0;
      end
      if (wr) begin
        if (guarded && busy) begin
          busy_write <= 1'b1;
        end else begin
          case (waddr)
            A_CTRL: begin
              pll_en     <= wdata[C_PLL_EN];
              manual     <= wdata[C_MANUAL];
              auto_recal <= wdata[C_AUTO_RECAL];
              amp_track  <= wdata[C_AMP_TRACK];
              start      <= wdata[C_START] && wdata[C_PLL_EN];
              stop       <= !wdata[C_PLL_EN];
            end
            A_BAND:    band_reg <= wdata[3:0];
            A_FING:    fing_reg <= wdata[3:0];
            A_CALCFG:  calcfg   <= wdata[5:0];
            A_STATUS: begin
              clr_lol     <= wdata[S_LOL];
              clr_amp_low <= wdata[S_AMP_LOW];
            end
            A_STATUS2: if (wdata[S2_BUSY_WRITE]) busy_write <= 1'b0;
            default: ;
          endcase
        end
      end
    end
endmodule
`default_nettype wire
