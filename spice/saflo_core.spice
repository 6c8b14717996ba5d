* ============================================================================
* saflo_core.spice    Analog core: mux, sampling, DAC, comparator
* ============================================================================

.subckt saflo_core col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12
+ col13 col14 col15 vrefp vrefn vcm vdda vssa
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ trk top_reset dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_clk cmp rdy

* column mux
xmux col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ bus vdda vssa colmux
* wire load: bus across 16 mux cells, about 300 um of metal2
cwire_bus bus vssa 40f

* sampling switches
xsample bus vs top vcm trk top_reset vdda vssa sample_switch
* wire load: input rail along 12 bottom-plate drivers
cwire_vs vs vssa 30f

* break-before-make phases shared by every bottom-plate driver
xtiming trk tg_n tg_p ref_en ref_off vdda vssa dac_timing
* wire loads: each phase runs along 12 drivers, about 250 um of metal1
cwire_tgn tg_n vssa 25f
cwire_tgp tg_p vssa 25f
cwire_en ref_en vssa 25f
cwire_off ref_off vssa 25f

* bottom-plate drivers, 512 to 32 LSB
xdrv512 dac10 tg_n tg_p ref_en ref_off vs b9 vrefp vrefn vdda vssa dac_switch
xdrv256 dac9 tg_n tg_p ref_en ref_off vs b8 vrefp vrefn vdda vssa dac_switch
xdrv128 dac8 tg_n tg_p ref_en ref_off vs b7 vrefp vrefn vdda vssa dac_switch
xdrv64 dac7 tg_n tg_p ref_en ref_off vs b6 vrefp vrefn vdda vssa dac_switch
xdrv32 dac6 tg_n tg_p ref_en ref_off vs b5 vrefp vrefn vdda vssa dac_switch

* redundant 32r, never samples the input
xdrv32r dac5 ref_en ref_off brp brn vrefp vrefn vdda vssa dac_redundant

* bottom-plate drivers, 16 to 1 LSB and termination
xdrv16 dac4 tg_n tg_p ref_en ref_off vs b4 vrefp vrefn vdda vssa dac_switch
xdrv8 dac3 tg_n tg_p ref_en ref_off vs b3 vrefp vrefn vdda vssa dac_switch
xdrv4 dac2 tg_n tg_p ref_en ref_off vs b2 vrefp vrefn vdda vssa dac_switch
xdrv2 dac1 tg_n tg_p ref_en ref_off vs b1 vrefp vrefn vdda vssa dac_switch
xdrv1 dac0 tg_n tg_p ref_en ref_off vs b0 vrefp vrefn vdda vssa dac_switch
xdrvterm vssa tg_n tg_p ref_en ref_off vs bt vrefp vrefn vdda vssa dac_switch

* capacitor array, top-plate wiring inside its layout
xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt brp brn vssa cdac_array

* comparator: line P on the top plate, line N on vcm
xcmp cmp_clk top vcm cmp rdy vdda vssa comparator
* wire load: top-plate route from the array's port to the comparator, about 100 um
cwire_top top vssa 10f

.ends
