.subckt feedback VDDA VSSA DIVP DIVN LOP LON VLOCM NB PRE PREB

* lag stage input lattice
xlaginp DIVP GATEP VSSA sky130_fd_pr__res_high_po w=0.69 l=1  $ 1 kohm
xlaginn DIVN GATEN VSSA sky130_fd_pr__res_high_po w=0.69 l=1  $ matches xlaginp
xlagcinp GATEP DIVN sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 88 fF to divn, not to vssa, for a right half-plane zero that adds lag without loss
xlagcinn GATEN DIVP sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ matches xlagcinp

* lag stage
xlagloadp VDDA LAGP VSSA sky130_fd_pr__res_high_po w=2.85 l=7  $ 941 ohm at rest, about 1.1 V fully steered
xlagloadn VDDA LAGN VSSA sky130_fd_pr__res_high_po w=2.85 l=7  $ matches xlagloadp
xlagcp LAGP VDDA sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4  $ 62 fF, with the drawn wiring and the follower gate the output pole
xlagcn LAGN VDDA sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4  $ matches xlagcp
xlagp LAGN GATEP LAGTAIL VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ 30 uA/um at rest
xlagn LAGP GATEN LAGTAIL VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ matches xlagp
xlagtail LAGTAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=12 ad=21.7 as=26.2 pd=155 ps=185  $ 1.19 mA at 7.9 uA/um, the gain that ss_hot needs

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
