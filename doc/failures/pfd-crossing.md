# rafin_pfd: net charge at zero phase error moved with the output voltage

- Seen: with unequal output drivers (strong NMOS for up/upb, strong PMOS for dn/dnb, meant to make each steering pair close before it opens), pfd_tb_deadzone at tt read +2.1 fC of net charge per cycle at zero offset (about 10 ps of static phase offset), and in short runs it moved by ~3.5 fC between out = 0.3 and 0.9 V.
- Cause: the pump's PMOS switches conduct only for gate drive below ~0.3 V and its NMOS switches only above ~0.95 V, so the pairs still opened briefly, and with differently shaped edges on the four outputs the charge each pulse delivered depended on where those thresholds sat, which moves with out's voltage and with code and corner.
- Fix: four identical output drivers, so that the two closing edges of each pair have the same shape and the delivered charge depends only on path delays; those delays (the transmission gates and the first inverters of upb and dnb) were then trimmed. Zero-offset charge: -0.04 fC at 0.6 V, -0.55 / +0.34 fC at 0.3 / 0.9 V (tt, code 7).
