// tb_ftlread: Verilator driver of tests/ftlread/ftlread_top.sv for the ftlread bench.
// `tb_ftlread FILE` reads one case's clocks and latch outputs, as benches/ftlread.py writes them
// from its transistor runs, replays them edge by edge into the RTL, and prints:
//   phase P T      each change of the sequencer's phase P, at the clk_ref edge of time T (s)
//   result ok f_q dstep_q r_best margin n1_375 n1_400 n1_425 n2_375 n2_400 n2_425
// and exits 0; a malformed file, or no result by the end of the reference edges, exits 1.
// FILE, one item a line (times in seconds):
//   ref T0 PERIOD N         clk_ref's rising edges at T0 + n PERIOD, n = 0 .. N-1
//   assist A                the assist step's length in clk_ref cycles
//   lock375 T / lock425 T   the lock ports' rising times (they stay high)
//   clk375 K, then K lines "T Q"   each rising edge of the clock and the latch output the counter
//                           samples there (what q held just before that edge); the clock stops
//                           after its last edge (the logic is built for stopping multipliers)
//   clk425 K / q400 K       the same; q400's times are clk_ref edges (q400 holds between entries,
//                           and is 0 before the first)
#include "Vftlread_top.h"
#include "verilated.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

struct Edge { double t; int q; };
struct Ev { double t; int kind; int idx; };   // kind: 0 ref, 1 clk375, 2 clk425 rise; +10 fall; 20/21 lock

static bool read_list(FILE* f, std::vector<Edge>& out, int k) {
  for (int i = 0; i < k; i++) {
    Edge e;
    if (std::fscanf(f, "%lf %d", &e.t, &e.q) != 2) return false;
    out.push_back(e);
  }
  return true;
}

int main(int argc, char** argv) {
  if (argc < 2) { std::fprintf(stderr, "usage: tb_ftlread FILE\n"); return 1; }
  FILE* f = std::fopen(argv[1], "r");
  if (!f) { std::fprintf(stderr, "tb_ftlread: cannot open %s\n", argv[1]); return 1; }
  double t0 = 0, per = 0, tl375 = -1, tl425 = -1;
  long nref = 0;
  int assist = -1;
  std::vector<Edge> e375, e425, e400;
  char key[32];
  bool bad = false;
  while (std::fscanf(f, "%31s", key) == 1) {
    std::string k(key);
    int n = 0;
    if (k == "ref") bad |= std::fscanf(f, "%lf %lf %ld", &t0, &per, &nref) != 3;
    else if (k == "assist") bad |= std::fscanf(f, "%d", &assist) != 1;
    else if (k == "lock375") bad |= std::fscanf(f, "%lf", &tl375) != 1;
    else if (k == "lock425") bad |= std::fscanf(f, "%lf", &tl425) != 1;
    else if (k == "clk375") bad |= std::fscanf(f, "%d", &n) != 1 || !read_list(f, e375, n);
    else if (k == "clk425") bad |= std::fscanf(f, "%d", &n) != 1 || !read_list(f, e425, n);
    else if (k == "q400") bad |= std::fscanf(f, "%d", &n) != 1 || !read_list(f, e400, n);
    else bad = true;
    if (bad) break;
  }
  std::fclose(f);
  if (bad || nref <= 0 || per <= 0 || assist < 0 || tl375 < 0 || tl425 < 0 || e375.size() < 2 ||
      e425.size() < 2) {
    std::fprintf(stderr, "tb_ftlread: malformed input %s\n", argv[1]);
    return 1;
  }
  std::vector<Ev> ev;
  for (long n = 0; n < nref; n++) {
    ev.push_back({t0 + n * per, 0, (int)n});
    ev.push_back({t0 + (n + 0.5) * per, 10, (int)n});
  }
  const std::vector<Edge>* lists[3] = {nullptr, &e375, &e425};
  for (int c = 1; c <= 2; c++) {
    const std::vector<Edge>& L = *lists[c];
    for (size_t i = 0; i < L.size(); i++) {
      ev.push_back({L[i].t, c, (int)i});
      double nxt = (i + 1 < L.size()) ? L[i + 1].t : L[i].t + (L[i].t - L[i - 1].t);
      ev.push_back({0.5 * (L[i].t + nxt), 10 + c, (int)i});
    }
  }
  ev.push_back({tl375, 20, 0});
  ev.push_back({tl425, 21, 0});
  std::stable_sort(ev.begin(), ev.end(), [](const Ev& a, const Ev& b) { return a.t < b.t; });

  Vftlread_top* top = new Vftlread_top;
  top->clk_ref = 0; top->clk375 = 0; top->clk425 = 0; top->rst_n = 0;
  top->q375 = 0; top->q400 = 0; top->q425 = 0; top->lock375 = 0; top->lock425 = 0;
  top->assist_cyc = (unsigned)assist;
  top->eval();
  top->rst_n = 1;          // released before the first edge
  top->eval();
  size_t i400 = 0;
  int q400 = 0;
  int last_dph = -1;
  bool have = false;
  for (const Ev& e : ev) {
    switch (e.kind) {
      case 0:
        while (i400 < e400.size() && e400[i400].t <= e.t + 1e-13) q400 = e400[i400++].q;
        top->q400 = q400;
        top->clk_ref = 1;
        break;
      case 1: top->q375 = e375[e.idx].q; top->clk375 = 1; break;
      case 2: top->q425 = e425[e.idx].q; top->clk425 = 1; break;
      case 10: top->clk_ref = 0; break;
      case 11: top->clk375 = 0; break;
      case 12: top->clk425 = 0; break;
      case 20: top->lock375 = 1; break;
      case 21: top->lock425 = 1; break;
    }
    top->eval();
    if (e.kind == 0) {
      if ((int)top->dph != last_dph) {
        std::printf("phase %d %.12e\n", (int)top->dph, e.t);
        last_dph = top->dph;
      }
      if (top->done && !have) {
        have = true;
        std::printf("result %d %u %u %u %u %u %u %u %u %u %u\n", (int)top->ok, (unsigned)top->f_q,
                    (unsigned)top->dstep_q, (unsigned)top->r_best, (unsigned)top->margin,
                    (unsigned)top->n1_375, (unsigned)top->n1_400, (unsigned)top->n1_425,
                    (unsigned)top->n2_375, (unsigned)top->n2_400, (unsigned)top->n2_425);
        break;
      }
    }
  }
  top->final();
  delete top;
  if (!have) {
    std::fprintf(stderr, "tb_ftlread: no decode by the last reference edge\n");
    return 1;
  }
  return 0;
}
