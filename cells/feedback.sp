.subckt feedback VDDA VSSA DIVP DIVN LOP LON VLOCM NB PRE PREB

* lag stage input pole, 0.17 of the output period
xlaginp DIVP GATEP VSSA sky130_fd_pr__res_high_po w=0.69 l=1  $ 1 kohm
xlaginn DIVN GATEN VSSA sky130_fd_pr__res_high_po w=0.69 l=1  $ matches xlaginp
xlagcinp GATEP VSSA sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1  $ 107 fF, with the pair gate and wiring about 145 ps
xlagcinn GATEN VSSA sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1  $ matches xlagcinp

* lag stage
xlagloadp VDDA LAGP VSSA sky130_fd_pr__res_high_po w=2.85 l=7  $ 1.08 kohm, 1.08 V fully steered
xlagloadn VDDA LAGN VSSA sky130_fd_pr__res_high_po w=2.85 l=7  $ matches xlagloadp
xlagcp LAGP VDDA sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45  $ 86 fF, with the drawn wiring an output pole of about 0.19 of the output period
xlagcn LAGN VDDA sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45  $ matches xlagcp
xlagp LAGN GATEP LAGTAIL VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ 25 uA/um
xlagn LAGP GATEN LAGTAIL VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ matches xlagp
xlagtail LAGTAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=125 l=0.5 nf=10 ad=18.1 as=21.8 pd=129 ps=154  $ 1 mA at 8 uA/um

* followers
xfp VDDA LAGP FOLP FOLP sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ lvt on its own p-well, body to source
xfn VDDA LAGN FOLN FOLN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ matches xfp
xsp FOLP NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=62.5 l=0.5 nf=5 ad=10.9 as=10.9 pd=76.7 ps=76.7  $ 0.5 mA sink
xsn FOLN NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=62.5 l=0.5 nf=5 ad=10.9 as=10.9 pd=76.7 ps=76.7  $ 0.5 mA sink

* coupling to the lo gates
xccp FOLP LOP sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, sets the loop gain against the quad gates
xccn FOLN LON sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ matches xccp
xrlp LOP VLOCM VSSA sky130_fd_pr__res_high_po w=0.69 l=5  $ 2.9 kohm, the common-mode load that the vlocm buffer sees
xrln LON VLOCM VSSA sky130_fd_pr__res_high_po w=0.69 l=5  $ matches xrlp
xrdp LOP LOMID VSSA sky130_fd_pr__res_high_po w=0.69 l=3.84  $ 2.33 kohm, with xrlp 1.29 kohm a side to the differential signal, a coupling corner near 310 MHz
xrdn LON LOMID VSSA sky130_fd_pr__res_high_po w=0.69 l=3.84  $ matches xrdp

* precharge across r_lo
xpnp LOP PRE VLOCM VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ transmission gate with xppp, long so that it isolates the coupling capacitors from the vlocm buffer
xppp LOP PREB VLOCM VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=10.6 ps=21.2  $ the nfet is weak at 1.35 V
xpnn LON PRE VLOCM VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xpnp
xppn LON PREB VLOCM VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=10.6 ps=21.2  $ matches xppp
.ends feedback
