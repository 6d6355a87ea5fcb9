* beta-multiplier core, start-up and power-down
.subckt bias_core VDDA VDDP VSSA EN ENB KP KF LOOP_OUT LOOP_IN PG PD
* the loop is closed by the parent, which joins LOOP_OUT to LOOP_IN

* nfet pair
xm1 LOOP_OUT LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, 3.4 ua/um, l = 0.5 so that pg on the drain of xm2 moves the current less
xm2a PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2b PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2c PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2d PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2e PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2f PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2g PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xm2h PG LOOP_IN SRC VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, k = 8
xrs SRC VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=11.05 $ trimmed for the mixer's i_tail r_l of 0.86 v at tt

* pfet mirror
xm3 PG PG VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 6.8 ua/um, l = 1 against vdda on the drain of xm4
xm4 LOOP_OUT PG VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ matches xm3

* start-up
xsu_pull SU ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xsu_sense SU LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns xsu_pull once the core runs
xsu_off SU ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds start-up off in power-down
xsu_kick PG SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ limited pull on pg against overshoot

* pfet distribution line
xpd_na PD LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xm1, four units give 69 ua for a fast pd
xpd_nb PD LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xm1
xpd_nc PD LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xm1
xpd_nd PD LOOP_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of xm1

* wake kicks
xwake_ng KP LOOP_OUT sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ lands ng near its operating point
xwake_pg PG KF sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ lands pg near its operating point

* power-down
xoff_n LOOP_OUT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xoff_p PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
.ends bias_core


* replica levels for the reference buffers, and their sink line
.subckt bias_replica VDDA VDDP VSSA ENI ENB PD NS CMG LOG
* sink line for the reference buffers
xns_p NS PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 10 ua
xns_na NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, 2.4 ua
xns_nb NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xns_nc NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xns_nd NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit
xns_off NS ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* replica for vicm and vrfcm
xcm_src CMT PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 nf=1 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 17 ua, string and shift
xcm_dio CMT CMT CMS VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 ua/um like the input pair
xcm_r CMS CMB VSSA sky130_fd_pr__res_high_po w=0.69 l=31 $ 0.25 v at 16 ua
xcm_sw CMB ENI VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, 3 mv drop
xcm_shift CMG CMG CMT VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the sense device, keeps the string current clean
xcm_sink CMG NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, 2.8 ua
xcm_offt CMT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xcm_offg CMG ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* replica for vlocm
xlo_src LOT PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1 nf=1 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ 18 ua, wider for its lower headroom
xlo_r2 LOT LOD VSSA sky130_fd_pr__res_high_po w=0.69 l=43.9 $ 0.33 v at 16 ua
xlo_dio LOD LOD LOS VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 ua/um like the input pair
xlo_r1 LOS LOB VSSA sky130_fd_pr__res_high_po w=0.69 l=31 $ 0.25 v at 16 ua
xlo_sw LOB ENI VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, 3 mv drop
xlo_shift LOG LOG LOT VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the sense device, keeps the string current clean
xlo_sink LOG NS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, 2.8 ua
xlo_offt LOT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xlo_offg LOG ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
.ends bias_replica


.subckt bias VDDA VSSA EN NB_IN NB_MIX NB_FB NB_OUT VICM VRFCM VLOCM PRE PREB KICK BIAS_OK

* reference device width per tail line, um; each reference carries 6.4 ua/um at tt, 27 c, and its tails about 8
.param w_nb_in=12 w_nb_mix=10 w_nb_fb=10.4 w_nb_out=11.2
.param k_pd=13 k_nb=14.3

* enable buffer
xen_n ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage
xen_p ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage
xeni_n ENI ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates
xeni_p ENI ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives switch gates, 0.18 for leakage

* core
xcore VDDA VDDP VSSA ENI ENB KP KF NG NG PG PD bias_core

* wake kicks
* each bias line takes most of its charge from the enable edge through a coupling capacitor, which is
* sized against the line's own capacitance. Rescale k_nb with the tail loads, and keep the pd kick on
* the large side because a line kicked past its value recovers through its diode much faster.
xkd1 VDDA VSSA EN KN bias_inv wn=8 wp=16
xkd2 VDDA VSSA KN KP bias_inv wn=15 wp=30
xkd3 VDDA VSSA KP KF bias_inv wn=4 wp=8
xwake_pd PD KF sky130_fd_pr__cap_mim_m3_1 w={k_pd} l={k_pd} $ lands pd near its operating point
xwake_in KP NB_IN sky130_fd_pr__cap_mim_m3_1 w={k_nb*sqrt(w_nb_in/8)} l={k_nb*sqrt(w_nb_in/8)} $ scales with the tail load
xwake_mix KP NB_MIX sky130_fd_pr__cap_mim_m3_1 w={k_nb*sqrt(w_nb_mix/8)} l={k_nb*sqrt(w_nb_mix/8)} $ scales with the tail load
xwake_fb KP NB_FB sky130_fd_pr__cap_mim_m3_1 w={k_nb*sqrt(w_nb_fb/8)} l={k_nb*sqrt(w_nb_fb/8)} $ scales with the tail load
xwake_out KP NB_OUT sky130_fd_pr__cap_mim_m3_1 w={k_nb*sqrt(w_nb_out/8)} l={k_nb*sqrt(w_nb_out/8)} $ scales with the tail load
xwake_cm CMG KF sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ lands the sense gate near its operating point
xwake_lo LOG KF sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ smaller, log sits higher than cmg
xwake_ns KP NS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ lands ns near its operating point

* switched supply rails
* the lvt sources and the short pass devices leak too much at ff and 105 c even with their gates at
* vdda, so they sit on rails that are cut in power-down
xhdr VDDP KN VDDA VDDA sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ long for low leakage
xhdrq VDDQ KN VDDA VDDA sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ wide for the 0.5 ma pass current, stacks their leakage

* pfet distribution line
xpd_p PD PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 3.5 ua/um, all pfet sources share it; l = 1 against vdda on their drains
xpd_off PD ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* tail lines
xin_p NB_IN PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w={1.81*w_nb_in} l=1 nf=1 ad={0.525*w_nb_in} as={0.525*w_nb_in} pd={3.62*w_nb_in+0.58} ps={3.62*w_nb_in+0.58} $ 1.81 times the line width at 3.5 ua/um
xin_c NB_IN NB_IN INM VSSA sky130_fd_pr__nfet_01v8 w={4*w_nb_in} l=0.15 nf=1 $ cascode, holds the reference's drain near the tails' 0.1 to 0.2 v
xin_n INM NB_IN VSSA VSSA sky130_fd_pr__nfet_01v8 w={w_nb_in} l=0.5 nf=1 ad={0.29*w_nb_in} as={0.29*w_nb_in} pd={2*w_nb_in+0.58} ps={2*w_nb_in+0.58} $ line reference
xin_off NB_IN ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmix_p NB_MIX PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w={1.81*w_nb_mix} l=1 nf=1 ad={0.525*w_nb_mix} as={0.525*w_nb_mix} pd={3.62*w_nb_mix+0.58} ps={3.62*w_nb_mix+0.58} $ 1.81 times the line width at 3.5 ua/um
xmix_c NB_MIX NB_MIX MIXM VSSA sky130_fd_pr__nfet_01v8 w={4*w_nb_mix} l=0.15 nf=1 $ cascode, holds the reference's drain near the tails' 0.1 to 0.2 v
xmix_n MIXM NB_MIX VSSA VSSA sky130_fd_pr__nfet_01v8 w={w_nb_mix} l=0.5 nf=1 ad={0.29*w_nb_mix} as={0.29*w_nb_mix} pd={2*w_nb_mix+0.58} ps={2*w_nb_mix+0.58} $ line reference
xmix_off NB_MIX ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xfb_p NB_FB PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w={1.81*w_nb_fb} l=1 nf=1 ad={0.525*w_nb_fb} as={0.525*w_nb_fb} pd={3.62*w_nb_fb+0.58} ps={3.62*w_nb_fb+0.58} $ 1.81 times the line width at 3.5 ua/um
xfb_c NB_FB NB_FB FBM VSSA sky130_fd_pr__nfet_01v8 w={4*w_nb_fb} l=0.15 nf=1 $ cascode, holds the reference's drain near the tails' 0.1 to 0.2 v
xfb_n FBM NB_FB VSSA VSSA sky130_fd_pr__nfet_01v8 w={w_nb_fb} l=0.5 nf=1 ad={0.29*w_nb_fb} as={0.29*w_nb_fb} pd={2*w_nb_fb+0.58} ps={2*w_nb_fb+0.58} $ line reference
xfb_off NB_FB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xout_p NB_OUT PD VDDP VDDA sky130_fd_pr__pfet_01v8_lvt w={1.81*w_nb_out} l=1 nf=1 ad={0.525*w_nb_out} as={0.525*w_nb_out} pd={3.62*w_nb_out+0.58} ps={3.62*w_nb_out+0.58} $ 1.81 times the line width at 3.5 ua/um
xout_c NB_OUT NB_OUT OUTM VSSA sky130_fd_pr__nfet_01v8 w={4*w_nb_out} l=0.15 nf=1 $ cascode, holds the reference's drain near the tails' 0.1 to 0.2 v
xout_n OUTM NB_OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w={w_nb_out} l=0.5 nf=1 ad={0.29*w_nb_out} as={0.29*w_nb_out} pd={2*w_nb_out+0.58} ps={2*w_nb_out+0.58} $ line reference
xout_off NB_OUT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* replica levels and sink line
xrep VDDA VDDP VSSA ENI ENB PD NS CMG LOG bias_replica

* reference buffers
xic VDDA VDDP VDDQ VSSA ENI ENB KF CMG NS PD VICM reference_buffer
xrf VDDA VDDP VDDQ VSSA ENI ENB KF CMG NS PD VRFCM reference_buffer
xlo VDDA VDDP VDDQ VSSA ENI ENB KF LOG NS PD VLOCM reference_buffer

* vlocm ready, within about 45 mv of its replica
xrdy_p RDY LOG VLOCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four replica fingers, 10 ua when settled
xrdy_n RDY NS RDYS VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit, 2.4 ua threshold
xrdy_sw RDYS OK2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts the current once ready
xrdy_off RDY ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xrdy1 VDDA VSSA RDY RDYN bias_inv wn=0.42 wp=0.84
xrdy2 VDDA VSSA RDYN RDYL bias_inv wn=0.42 wp=0.84

* ready flag, set when nb_out reaches about 80 % of its final tail density and vlocm is ready, held until power-down
xdet_sw DETS BIAS_OK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the detector current once ready
xdet_p DET PD DETS VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 35 ua, only until ready
xdet_n DET NB_OUT DETR VSSA sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ trips near 6.3 ua/um, about 80 % of the tails' density
xdet_r DETR RDYL VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ waits for vlocm as well, wide to keep the threshold
xdet_rst DET ENI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xdet_hold DET BIAS_OK DETH VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.99 ps=1.99 $ latches the flag
xdet_en DETH ENI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=1.99 ps=1.99 $ releases the latch in power-down
xok1 VDDA VSSA DET OK1 bias_inv wn=0.42 wp=0.84
xok2 VDDA VSSA OK1 OK2 bias_inv wn=0.84 wp=1.68
xok3 VDDA VSSA OK2 BIAS_OK bias_inv wn=2 wp=4

* precharge pulse, about 3 ns
xpre1 VDDA VSSA BIAS_OK OKN bias_inv wn=0.84 wp=1.68
xpre_r OKN RC1 VSSA sky130_fd_pr__res_high_po w=0.35 l=15 $ about 16 kohm, 3 ns with xpre_c
xpre_c RC1 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
xpre2 VDDA VSSA RC1 D1 bias_inv wn=0.42 wp=0.84
xpre3 VDDA VSSA D1 D1B bias_inv wn=0.42 wp=0.84
xpre4 VDDA VSSA BIAS_OK D1B PREB bias_nand wn=2 wp=4
xpre5 VDDA VSSA PREB PRE bias_inv wn=2 wp=4

* kick pulse, about 0.5 ns from the end of the precharge
xkick1 VDDA VSSA D1B D1D bias_inv wn=0.42 wp=0.84
xkick2 VDDA VSSA D1D D2N bias_inv wn=0.84 wp=1.68
xkick_r D2N RC2 VSSA sky130_fd_pr__res_high_po w=0.35 l=4.5 $ about 5 kohm, 0.5 ns with xkick_c
xkick_c RC2 VSSA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff
xkick3 VDDA VSSA RC2 D2 bias_inv wn=0.42 wp=0.84
xkick4 VDDA VSSA D2 D2B bias_inv wn=0.42 wp=0.84
xkick5 VDDA VSSA D1D D2B KICKB bias_nand wn=2 wp=4
xkick6 VDDA VSSA KICKB KICK bias_inv wn=2 wp=4
.ends bias
