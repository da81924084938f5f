# d_cosim: a 67-bit input vector did not build

Failure: `ngspice vlnggen` on a wrapper with one 67-bit input vector stopped
with "'VL_DATA' was not declared" (Verilator's wide type), and a 33- to 64-bit
vector would have built but been wrong: ngspice's Verilator shim sets and reads
each port bit with `1 << index` on an int.

Cause: the shim handles ports of up to 32 bits only.

Fix: rtl/ustslew_cosim.v carries the 67 inputs as three vectors of at most 31
bits (ctl, thn, thp) and the 20 outputs as one. The shim gives the first node of
each vector to its most significant bit; `make cosim` checks the port order in
the generated inputs.h and outputs.h, and cells/logic.spice is generated from the
same bit map (rtl/gen_logic_spice.py). A deck with ideal sources around the
wrapper gave the expected counts and codes (n_cnt 7, code 3; p_cnt 3, code 1).
