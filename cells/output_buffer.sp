.subckt output_buffer VDDA VSSA DIVP DIVN OUTP OUTN MUTE NB GP GN

* input stage, light on div
xr1p VDDA AN VSSA sky130_fd_pr__res_high_po w=0.69 l=2.49  $ 1.7 kohm, about 0.4 vpp a side at the lock point
xr1n VDDA AP VSSA sky130_fd_pr__res_high_po w=0.69 l=2.49  $ matches xr1p
xm1p AN DIVP S1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ under 10 ff on div at 1.2 ghz
xm1n AP DIVN S1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ matches xm1p
xt1 S1 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 0.32 ma at 8 ua/um

* coupling to the gain stage
xccp AP GP sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pf, passes 87 % of the swing to the gain pair
xccn AN GN sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches xccp
xrgp GP VB VSSA sky130_fd_pr__res_high_po w=0.35 l=5.05  $ 6 kohm, corner near 120 mhz
xrgn GN VB VSSA sky130_fd_pr__res_high_po w=0.35 l=5.05  $ matches xrgp

* gain stage gate bias, referred to vssa
xvbr VDDA VB VSSA sky130_fd_pr__res_high_po w=0.35 l=7.16  $ 8.1 kohm, about 75 ua, settles vb within 10 ns of enable
xvbd VB VB VX VSSA sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ about 40 ua/um like the gain pair
xvbx VX VY VSSA sky130_fd_pr__res_high_po w=0.35 l=2.14  $ 3.1 kohm, 0.23 v of headroom for xt2
xvbs VY NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ switch, stays in triode at ss_cold

* gain stage, its load supply opened by mute
xsupply VL MUTE VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ under 0.1 v drop at 0.7 ma
xr2p VL BN VSSA sky130_fd_pr__res_high_po w=1.41 l=7.9  $ 2.1 kohm, i r of 1.5 v pulls the on side to its tail
xr2n VL BP VSSA sky130_fd_pr__res_high_po w=1.41 l=7.9  $ matches xr2p
xm2p BN GP S2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 44 ua/um, switched by 0.34 vpp a side at the lock point
xm2n BP GN S2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ matches xm2p
xt2 S2 NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=87.5 l=0.5 nf=7 ad=14.5 as=14.5 pd=102.32 ps=102.32  $ 0.7 ma at 8 ua/um

* output stage
xloadp VDDA OUTP VSSA sky130_fd_pr__res_high_po w=2.85 l=20.66  $ 2.5 kohm, i r of 3 v holds the low level under 0.16 v
xloadn VDDA OUTN VSSA sky130_fd_pr__res_high_po w=2.85 l=20.66  $ matches xloadp
xop OUTN BP SW VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ triode when on, under 70 mv across
xon OUTP BN SW VSSA sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ matches xop
xmute OUTN MUTE SW VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16  $ holds outn under 0.2 v, narrow against the mute edge
xmuted OUTP VSSA SW VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16  $ dummy, loads outp like xmute loads outn
xtail SW NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64  $ 1.2 ma at 8 ua/um, less once the low side bottoms out
.ends output_buffer
