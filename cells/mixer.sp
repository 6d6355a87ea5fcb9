.subckt mixer VDDA VSSA RFP RFN LOP LON DIVP DIVN NB

* loads
xloadp VDDA DIVP VSSA sky130_fd_pr__res_high_po w=2.85 l=2.7  $ 451 ohm at rest, I_tail R_L of 0.81 V at tt keeps the quad saturated at ss_hot
xloadn VDDA DIVN VSSA sky130_fd_pr__res_high_po w=2.85 l=2.7  $ matches xloadp
xpolep DIVP VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, small because the lattice's crossed capacitors also load div
xpolen DIVN VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ matches xpolep

* switching quad
xq1 DIVP LOP SP VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ 22 uA/um with the rf pair switched, wider loads div and lo
xq2 DIVN LON SP VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xq1
xq3 DIVN LOP SN VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xq1
xq4 DIVP LON SN VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xq1

* rf pair
xrp SP RFP TAIL VSSA sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103  $ 11 uA/um at rest, switched by the limited rf port
xrn SN RFN TAIL VSSA sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103  $ matches xrp

* tail
xtail TAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=37.7 as=37.7 pd=268 ps=268  $ 1.80 mA at tt, 7.2 uA/um of the line
.ends mixer
