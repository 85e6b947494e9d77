# mmd: the first cell's release after a swallow at ss

- Seen: at ss above 3.6 GHz ratio 29 came out 30 (a second swallow after the first): the flag m0 fell after the fin edge that ends the swallow, and flop A's stage 1 (AOI21, three PMOS in series: a, then M or p, then the clock) charged x1 only in the low half period that followed, too late for the next edge (mmd bench, schematic; 3.5875 GHz right, 3.8 GHz wrong).
- Cause: the swallow's release went through the flag flop (y2, mb, the inverter to M) and then a three-PMOS charge of x1, all within one fin period, the charge only while fin is low.
- Fix: flop A's stage 1 is a clocked inverter of a, and the swallow moves into stage 2's stack as a third NMOS on g = NOT(M AND p), a p-type clocked NAND2 of its own (g falls as M rises with p = 1 and comes back high while fin is low). With g's NMOS in the middle of the stack its source fell with each evaluation and pulled the held g down to 0.7 V at ss, and the evaluation after the swallow came late (29 gave 30 at 3.5875 GHz); with g's NMOS at the bottom 28, 29 and 30 are right at ss up to 3.8 GHz from a 0.3 V tank signal (at 3.9 GHz 29 gives 30, at 4.0 GHz 28: the swallow's release, then the swallow itself, miss their edges), and up to 4.0 GHz from the 0.38 V that the benches now use (4.125 GHz wrong; mmd bench, schematic). Upsizing flop M's stage 2, 3 and inverter and g's pull-down (1.6, 2.0 / 0.8, 1.6 / 1.4, 1.0 um) made it worse (29 gave 28 at 3.9 GHz) and was dropped.
