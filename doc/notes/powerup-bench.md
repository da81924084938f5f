# Power-up bench: the pad at 3.2 V and no detection

Failures in the first power-up run (order 1, VDDIO first):
- The pad read 3.23 V from the start. The operating point left the pad, which
  nothing drives while VDD is absent, at the level its leakage gives; a real
  pad starts at 0 V. Fix: `.ic v(pad)=0`; the pad then stays under 4 mV until
  both supplies are up, in both orders.
- No detection ran: the clock buffer (the kit's sg13g2_buf_1, ports X A VDD
  VSS) was wired with input and output swapped, and its source had a fixed
  1.2 V amplitude. Fix: the port order of the kit cell and a {vdd} amplitude;
  both orders then latch codes 3 and 3 at tt with miss low.
