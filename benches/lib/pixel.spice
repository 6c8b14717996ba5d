* ============================================================================
* pixel.spice    Bench pixel: source follower, sink, column line
* ============================================================================

.subckt pixel_bench vg col vpix nbias vss
* source follower, 3.3 V device because vpix reaches 3.6 V. 80/4 keeps the
* threshold mismatch of sixteen pixels near 2 mV, so every column sits close
* to its level in a mismatch sample, and still lifts the column to 1.58 V at
* ss_cold with the gate at vpix.
xfollow vpix vg col vss sky130_fd_pr__nfet_g5v0d10v5 W=80 L=4
+ ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 nf=1
* 10 uA sink, long channel so that it stays saturated at 0.3 V
xsink col nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 nf=1
* column line
ccol col vss 1p
.ends

.subckt pixel_bias nbias vss
* mirror reference for the column sinks
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=10
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 nf=1
iref 0 nbias 10u
.ends
