// ------------------------------------------------------------------------------
// netlist_ctrl_small.v   small gate netlist with the controller ports
// ------------------------------------------------------------------------------

module bgr_ctrl(clk, en, core_ok, hot17, hot52, force_sel, slope, step0, step1, step2, ptat_sel, fb_sel, member);
  input clk;
  input en;
  input core_ok;
  input hot17;
  input hot52;
  input [1:0] force_sel;
  input [3:0] slope;
  input [2:0] step0;
  input [2:0] step1;
  input [2:0] step2;
  output [4:0] ptat_sel;
  output [4:0] fb_sel;
  output [1:0] member;
  wire [4:0] ptat_sel;
  wire _00_;
  wire _01_;
  wire _02_;
  wire [1:0] state;
  assign _02_ = _01_;
  sky130_fd_sc_hd__conb_1 _10_ (
    .HI(_00_)
  );
  sky130_fd_sc_hd__dfrtp_1 _11_ (
    .CLK(clk),
    .D(_00_),
    .Q(state[0]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__and3_1 _12_ (
    .A(core_ok),
    .B(hot17),
    .C(hot52),
    .X(_01_)
  );
  sky130_fd_sc_hd__mux2_1 _13_ (
    .A0(state[0]),
    .A1(_02_),
    .S(force_sel[1]),
    .X(member[1])
  );
  sky130_fd_sc_hd__nor2_1 _14_ (
    .A(force_sel[0]),
    .B(slope[3]),
    .Y(member[0])
  );
  sky130_fd_sc_hd__buf_2 _15_ (.A(slope[2]), .X(ptat_sel[4]));
  sky130_fd_sc_hd__buf_2 _16_ (.A(slope[1]), .X(ptat_sel[3]));
  sky130_fd_sc_hd__buf_2 _17_ (.A(slope[0]), .X(ptat_sel[2]));
  sky130_fd_sc_hd__buf_2 _18_ (.A(step0[2]), .X(ptat_sel[1]));
  sky130_fd_sc_hd__buf_2 _19_ (.A(step0[1]), .X(ptat_sel[0]));
  sky130_fd_sc_hd__buf_2 _20_ (.A(step0[0]), .X(fb_sel[4]));
  sky130_fd_sc_hd__buf_2 _21_ (.A(step1[2]), .X(fb_sel[3]));
  sky130_fd_sc_hd__a21oi_1 _22_ (.A1(step1[1]), .A2(step1[0]), .B1(step2[2]), .Y(fb_sel[2]));
  sky130_fd_sc_hd__buf_2 _23_ (.A(step2[1]), .X(fb_sel[1]));
  sky130_fd_sc_hd__buf_2 _24_ (.A(step2[0]), .X(fb_sel[0]));
endmodule
