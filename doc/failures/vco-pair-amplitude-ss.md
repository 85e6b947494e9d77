# vco: small tank swing in the lowest band at the slow corner

- Seen: with a 10 um cross-coupled pair, band 0 at ss (vctrl 0.3 V) oscillated at only 0.21 V single-ended, against 0.34 V at tt; the tail node sat at 0.37 V (one transient of the vco bench's deck, schematic).
- Cause: at 105 C and 1.14 V the small pair needed a large Vgs for its 0.7 mA, so it never switched the tail current fully (the amplitude fell below the current-limited I * Rp / pi) and the tail was squeezed.
- Fix: a 20 um pair (0.26 V there, tail node 0.49 V); 30 um gave only 4 % more for 10 fF more per tank node.
