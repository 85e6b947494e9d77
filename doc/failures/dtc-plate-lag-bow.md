# dtc: the low codes' steps short (a bow), and worse on four stages

- Seen: with 0.5 um unit switches on one loaded node, the low codes' steps came out ~4 % short of the high codes', a smooth bow of 1.42 ps INL over the 282 ps span at tt (CI, schematic). A line of four identical stages sharing the units (bits 2 to 7 spread over all four, bits 0 and 1 in single stages; 0.5 um switches) bent the same way by +-1.8 ps about the line over codes 0 to 127 (a run of 21 codes, schematic, tt).
- Cause: an on-plate follows the loaded node through its switch with a lag of R*C times the node's slope, so on the fast edges of the low codes a unit holds less charge when the node crosses the next inverter's threshold. The missing charge per unit is R*C^2*I/C_node: it saturates as the code adds load, and each stage of a multi-stage line repeats the saturation over its own, four times smaller, load.
- Fix: one loaded node with 1 um switches: R halves, and the off-state junctions of the wider switches add a fixed load that slows the low codes' edges, so the lag grows almost linearly with the code; the bow fell to +-0.15 ps about the line over codes 0 to 127 (21 codes, schematic, tt). The full run's figures are in the DTC's header.
