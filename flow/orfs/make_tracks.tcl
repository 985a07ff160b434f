# ------------------------------------------------------------------------------------------
# make_tracks.tcl: routing tracks on the sg13g2 cells' grid
# ------------------------------------------------------------------------------------------
# The platform's tracks (one pitch in x and y, 0.42 or 0.48 um by layer) miss the cells' grid.
# These use the site width, 0.48 um, in x and 0.42 um (a ninth of the 3.78 um row) in y on
# Metal1 to Metal5. With the platform's tracks the flow took 2.8 times the CPU time (416
# against 150 CPU-seconds from synthesis to the final report).
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
