# mmd: the TSPC cell's state node could not drive the next cell's clock

- Seen: with the first cell's stage-3 node driving the second cell's clock directly (about 12 fF), that node rose to 1.0 V and then sat at 0.5-0.6 V for half a period before falling, and at ss, 3.92 GHz, the divider divided by 43-44 instead of 29 (benches/mmd_tb_fmax.py, schematic; the same deck at tt failed at 5.0 GHz).
- Cause: a TSPC stage 3 drives its node only while fin is high and holds it on its capacitance while fin is low; with that load its clocked NMOS stack could not finish a transition in a high half period of the buffer's near-sine clock, and the next cell was clocked by a mid-level signal.
- Fix: the state node now carries only the cell's own gates and an inverter; the inverter's output (the inverse of the state) is the next cell's clock, which also gives the next cell's modout two fin periods, instead of one, to come back.
