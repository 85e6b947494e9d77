# dtc: bottom-plate switches remember the code history

- Seen: with the switch between the capacitor's bottom plate and vss (top plate fixed on the chain node), and the code changed just after the falling edge of the input as the logic does it, plates that were switched off while the node was high sat at -0.25 V for the following edges instead of 0 V, and the delay curve stepped at the carries (scratch runs of the chain, schematic, tt); the LSB was also only 0.72 ps for the same driver.
- Cause: an off plate floats; released at 0 V while the node was still high, it is driven below vss when the node falls, where the off switch and its junction clamp it, and it keeps that charge until the unit is switched on again, so the off load depends on when each unit was last switched off.
- Fix: the capacitors hang on a rising node through a top-plate switch: an on-plate is emptied through its own switch every time the node falls, so every timed edge starts from 0 V whatever the history, and an off-plate is isolated from the node by its switch.
