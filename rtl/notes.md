# Logic and d_cosim bridge: design notes

What was run (this first cut): `make rtl rtl-test rtl-synth logic-smoke` (via a Makefile that only
includes mk/rtl.mk) and `python3 -m pytest tests/test_program.py`. `logic-smoke` ran standalone at
tt, 1.2 V, 27 C; benches/logic_smoke.sp also ran once through `signoff sim` at ss_hot (1.0 V, 85 C)
from a throwaway configuration, with the same figures (trim 47, 0 errors). The OpenROAD flow was
not run; rtl-synth is yosys's generic synthesis (476 cells; about 490 kit cells when mapped to the
typical Liberty with dfflibmap and abc by hand, 100 of them flip-flops).

## Failures met, with cause and fix

1. X outputs for the first half cycle. The harness set rst_n = 0 at time 0, in the same time step
   as the flip-flops' first wait, so the asynchronous reset saw no edge and ctrl's outputs stayed x
   until the first rising edge. Fix: the harness starts rst_n at 1 and pulls it low 1 ps later.
2. A 55-bit output port came out scrambled in ngspice. The Icarus shim (ivlng) holds a port's value
   in 32 bits. Fix: macsum_cosim has one input vector and three output vectors of at most 32 bits,
   in declaration order (ivlng keeps that order; the reordering is a Verilator issue).
3. ngspice stopped on the model card: a plusarg `+prog=PATH` in sim_args was read as a parameter
   assignment ("Undefined parameter"). Fix: the harness also takes `+prog:PATH`. ngspice also lowers
   the case of the whole string, so a program path must be in lower case (the harness says
   "cannot open program file" otherwise, which voids the run).
4. `$isunknown` on a 55-bit concatenation reported unknown where every bit was known (Icarus 13).
   Fix: the test checks each vector alone.
5. The test program missed a planted fault (after reset, the write of zeros above T left out): its
   first threshold after power-up and after each reset was 0, which takes the other path. Fix: the
   program starts at T = 5 and, before each reset, leaves T = 15 in the reference, then uses T = 2.
   The miss program first had a deliberate miss on a tie (S = T, unchecked); it now uses T = 5.

## Faults the Icarus test catches (each tried once on a copy of the RTL)
Outputs launched on the rising edge; result sampled one edge early; SAR bit kept on dec = 1; SAR
step of one cycle; no zero write after reset; max(P, T) left out of row_r; wrong data when T falls;
held COMPUTE not fired; READ of the wrong row; one synchroniser stage; row_x not reset (unknown
outputs); busy low during reference writes. A latch in the RTL fails rtl-synth.
