# rafin_cp: source ran out of headroom at the slow corner

- Seen: at ss (1.14 V, 105 C), code 15 and out = 0.9 V, the both-on net current read -64 uA of 410 uA (-15.6 %) with the 64 um / 1 um PMOS source (cp pulse test, transient).
- Cause: with 0.24 V from vdd to out, the source and its steering switch could not carry 410 uA even with the amplifier driving the gate to its lowest level, so the amplifier's trim saturated.
- Fix: the source was doubled to 128 um / 1 um (32 fingers); the same point reads -2.2 %, and code 7 at 0.9 V reads under 1 %.
