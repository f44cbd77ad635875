`timescale 1ps / 1ps
// tb_reset: the reset test of flaxlock_ctrl in Icarus (the logic bench's case reset_icarus; the
// flaxlock specification, Logic: "passes a reset test in Icarus that fails on any unknown output").
//
// rst_n is driven low 1 ns after time 0 (before the first clk_ref edge), held low for T_RST_PS and
// released; clk_ref (400 MHz), clk375 and clk425 run throughout, every other input is held at 0 (APB
// idle, latches, lock ports and vc_monitor low). At every rising clk_ref edge from the first one,
// every output of flaxlock_ctrl is checked for an x or z bit. Prints
//   reset_edges N        clk_ref edges checked
//   reset_unknown N      edges at which some output had an unknown bit (0 to pass)
//   unknown T NAME=VAL   the first few such edges, with the output's value
//   case reset_icarus pass|miss
// Run by benches/rtl.py: iverilog -g2012 -s tb_reset tests/rtl/tb_reset.sv rtl/*_pkg.sv rtl/*.sv
module tb_reset;
  parameter int K          = 12;         // flaxlock_ctrl's default: the ring's twelve trk cells
  localparam int T_RST_PS  = 20000;      // reset held low 20 ns: eight clk_ref edges
  localparam int T_END_PS  = 1000000;    // 1 us in all: 392 edges after the release
  localparam int MAX_SHOWN = 8;

  logic clk_ref = 1'b0, clk375 = 1'b0, clk425 = 1'b0;
  logic rst_n;
  always #1250 clk_ref = ~clk_ref;       // 400 MHz
  always #1333 clk375  = ~clk375;        // 375 MHz (2.666 ns)
  always #1176 clk425  = ~clk425;        // 425 MHz (2.352 ns)

  logic [15:0] prdata;
  logic        pready, bias_en, ldo_en, ring_en, buf_en, pulser_en, pump_en, trk_fast;
  logic        fll_up, fll_dn, boost, lock, lol, fail;
  logic [1:0]  mult_en, ratio17, nsel;
  logic [4:0]  b;
  logic [K-1:0] trk;

  flaxlock_ctrl #(.K(K)) dut (
    .clk_ref, .clk375, .clk425, .rst_n,
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'd0), .pwdata(16'd0), .prdata, .pready,
    .q375(1'b0), .q400(1'b0), .q425(1'b0), .lock375(1'b0), .lock425(1'b0), .vc_lo(1'b0), .vc_hi(1'b0),
    .bias_en, .ldo_en, .ring_en, .buf_en, .pulser_en, .pump_en, .mult_en, .ratio17, .b, .trk,
    .trk_fast, .fll_up, .fll_dn, .nsel, .boost, .lock, .lol, .fail
  );

  int edges = 0, unknown = 0;
  int unknown_now;                       // this edge has an unknown output

  // one bit of an output unknown makes its reduction-xor x
  task automatic check(input string name, input logic [63:0] v, input int w);
    if (^(v[63:0] & ((64'd1 << w) - 64'd1)) === 1'bx && unknown_now == 0) begin
      unknown_now = 1;
      if (unknown < MAX_SHOWN) $display("unknown %0d ps %s=%h", $time, name, v);
    end
  endtask

  always @(posedge clk_ref) begin
    edges++;
    unknown_now = 0;
    check("prdata", 64'(prdata), 16);
    check("pready", 64'(pready), 1);
    check("bias_en", 64'(bias_en), 1);
    check("ldo_en", 64'(ldo_en), 1);
    check("ring_en", 64'(ring_en), 1);
    check("buf_en", 64'(buf_en), 1);
    check("pulser_en", 64'(pulser_en), 1);
    check("pump_en", 64'(pump_en), 1);
    check("mult_en", 64'(mult_en), 2);
    check("ratio17", 64'(ratio17), 2);
    check("b", 64'(b), 5);
    check("trk", 64'(trk), K);
    check("trk_fast", 64'(trk_fast), 1);
    check("fll_up", 64'(fll_up), 1);
    check("fll_dn", 64'(fll_dn), 1);
    check("nsel", 64'(nsel), 2);
    check("boost", 64'(boost), 1);
    check("lock", 64'(lock), 1);
    check("lol", 64'(lol), 1);
    check("fail", 64'(fail), 1);
    unknown += unknown_now;
  end

  initial begin
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #(T_RST_PS) rst_n = 1'b1;
    #(T_END_PS - T_RST_PS - 1000);
    $display("reset_edges %0d", edges);
    $display("reset_unknown %0d", unknown);
    $display("case reset_icarus %s", (unknown == 0 && edges > 0) ? "pass" : "miss");
    $finish;
  end
endmodule
