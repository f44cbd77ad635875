# 051 mult: the first /15 feedback had lock-up states

**What failed.** The first cp_div was an odd twisted-ring (Johnson) counter: q1' = NOR(q8, q9) over
nine stages for /17 and q1' = NOR(q7, q8) over eight for /15. An enumeration of all 512 states of the
nine-stage register (Python, scratch) showed that /17 has a single 17-state cycle, but /15 also has
cycles of 3 and 5 states: from some power-up states the divider would divide by 3 or 5 and the
multiplier would lock at the wrong frequency.

**Cause.** The NOR feedback of an odd Johnson counter is self-correcting only for some lengths; 7+8
is not one of them (nor is any two-input NOR pair summing to 15 within nine stages).

**Fix.** An exhaustive search over three-input feedback functions of the nine taps found
q1' = not q8 and (q6 xnor q9): a single 15-state cycle from every state (at most 50 clocks to enter
it), one rising edge per cycle on every tap. With ratio17 it merges with the /17 feedback into one
complex gate (cp_div's header). In the chain of inverting TSPC flip-flops this is one 14-device gate
and three inverters. Checked by enumeration (both ratios, all states) and by transistor runs of the
divider alone: ratio 15.000 and 17.000 at 425 and 700 MHz, tt and ss_cold (scratch decks). cp_div
also clears its stages while en is low, so it starts from a known state.
