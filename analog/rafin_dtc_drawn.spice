* rafin_dtc as drawn (layout/rafin_dtc.py): the devices of the DTC alone,
* without the estimated wire loads, for the drawn block's configuration
* (signoff/rafin_dtc.toml), where LVS matches the layout to it and the
* extracted wiring takes the loads' place. The devices are those of
* analog/rafin_dtc.spice (the schematic with wire loads, simulated by the
* main configuration), read from the one file that both include; the design
* and its sizes are described in that file's header.
*
* Ports: in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss (as
* analog/rafin_dtc.spice)

.subckt rafin_dtc in out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd vss
.include rafin_dtc_devices.spice
.ends rafin_dtc
