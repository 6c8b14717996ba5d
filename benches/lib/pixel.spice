* ============================================================================
* pixel.spice    Bench pixel: source follower, sink, column line
* ============================================================================

.subckt pixel_bench vg col vpix nbias vss
* source follower, 3.3 V device because vpix reaches 3.6 V
xfollow vpix vg col vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 nf=1
* 10 uA sink, long channel so that it stays saturated at 0.3 V
xsink col nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 nf=1
* column line
ccol col vss 1p
.ends

.subckt pixel_bias nbias vss
* mirror reference for the column sinks
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 nf=1
iref 0 nbias 10u
.ends
