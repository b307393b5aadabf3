# Routing tracks of the controller, on its placement grid (MAKE_TRACKS in config.mk). The
# platform's tracks put the vertical layers at 0.42 um, off the 0.48 um site, and the horizontal
# ones at 0.48 um, off the 3.78 um row, so each master sits at up to 7 x 8 offsets to the tracks
# and pin access analyses each offset as a unique instance (839 of 1,908 instances). Here the
# vertical layers run at the site width (0.48) and the horizontal ones at a ninth of the row
# height (0.42, at or above every routing layer's line-to-via pitch as global route reports it:
# 0.365-0.415 um on Metal1-Metal5): one offset for every site, 70 unique instances, about half the
# flow's CPU (docs/benches.md, "CI's cost"). TopMetal1/2 keep the platform's tracks (above
# MAX_ROUTING_LAYER, unused by the router).
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 3.48 -y_offset 0.0  -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
