.subckt reference_buffer VDDA VDDP VDDQ VSSA EN ENB KF VIN NS PD OUT
xloop VDDA VDDP VDDQ VSSA EN ENB KF VIN NS PD OUT G G reference_buffer_loop
.ends reference_buffer

* flipped follower with a resistive level shift
* the shift current times xshr follows t, as the headroom of xsense does
.subckt reference_buffer_loop VDDA VDDP VDDQ VSSA EN ENB KF VIN NS PD OUT LOOP_OUT LOOP_IN
* the loop is broken at the pass gate and closed by the parent, which joins LOOP_OUT to LOOP_IN

xsense XS VIN OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four fingers like the replica unit, small gate for a fast vin
xsensesw XS EN X VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ breaks the xsense leakage path in power-down
xsinka X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, 2.4 ua
xsinkb X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xsinkc X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xsinkd X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xsinke X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, with xsinkf to xsinkh returns the shift current
xsinkf X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xsinkg X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xsinkh X NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xclamp X X CLS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off at rest, lets xsense pull out down after an overshoot
xclampsw CLS EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the clamp in power-down
xshbias LOOP_OUT PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 9.5 ua
xshr LOOP_OUT X VSSA sky130_fd_pr__res_high_po w=0.35 l=54 $ 0.5 v at 9.5 ua
xshc LOOP_OUT X sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff, carries fast edges across the shift
xpass OUT LOOP_IN VDDQ VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=73.5 ps=73.5 $ sources 0.5 ma at 1.62 v with g held up by the shift
xwake LOOP_OUT KF sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ drops g by a quarter of the supply on wake
xoffx X EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xoffg LOOP_OUT EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xoffo OUT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* sink against overshoot
* a copy of xsense at its current density sees the same source-gate voltage, so it sets a small
* quiescent sink and turns the sink hard on as soon as out rises above its value
xcsense YS VIN OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, about 2.1 ua at rest at tt
xcsensesw YS EN Y VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ breaks the path in power-down
xcdiode Y Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input
xcsink OUT Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ ratio 20, about 62 ua at rest at tt; 40 was slower
xcoff Y ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
.ends reference_buffer_loop
