# Routing tracks for rafin_core on ihp-sg13g2 (flow/config.mk's MAKE_TRACKS):
# Metal1 to Metal5 on the cells' grid, 0.48 um in x (the CoreSite's width)
# and 0.42 um in y (a ninth of the 3.78 um row), where the platform's own
# file puts Metal1, Metal3 and Metal5 off it. TopMetal1 and TopMetal2 as the
# platform has them (the power grid's layers; no signal routes there).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
