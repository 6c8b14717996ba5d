# ============================================================================
# antenna_plant.tcl    A deliberate antenna violation, for make review-antenna
# ============================================================================
# Not a product cell: a test input with a known answer. One minimum nfet
# whose gate reaches a 200 x 200 um metal1 plate through a poly contact,
# local interconnect and mcon, far over the 400 gate-area ratio, so that
# the antenna check must list it. Writes antenna_plant.gds where Magic runs.

cellname rename (UNNAMED) antenna_plant
load antenna_plant
box 0um 0um 1um 0.42um
paint ndiff
box 0.4um -0.3um 0.55um 0.8um
paint poly
box 0.3um 0.8um 0.65um 1.15um
paint poly
paint li
box 0.34um 0.84um 0.61um 1.11um
paint pc
box 0.39um 0.89um 0.56um 1.06um
paint mcon
box 0um 0.7um 200um 200um
paint m1
box 1.2um 0um 1.6um 0.42um
paint psd
gds write antenna_plant.gds
quit -noprompt
