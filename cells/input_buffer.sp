.subckt input_buffer VDDA VSSA INP INN RFP RFN VICM VRFCM NB PRE PREB

* gate bias
xrbp INP VICM VSSA sky130_fd_pr__res_high_po w=0.69 l=10  $ 5 kohm, light common-mode load on the vicm buffer
xrbn INN VICM VSSA sky130_fd_pr__res_high_po w=0.69 l=10  $ matches xrbp

* differential termination
* a held input decays through the 1 pF source coupling, and the buffer's dc gain carries that
* decay to the rf port, where an imbalance lets the loop run free; each resistor to a shared
* mid net shortens the differential decay and draws no common-mode current from vicm
xterminationp INP INMID VSSA sky130_fd_pr__res_high_po w=0.69 l=5.3  $ 3 kohm, decay near 3 ns, 0.1 dB of input
xterminationn INN INMID VSSA sky130_fd_pr__res_high_po w=0.69 l=5.3  $ matches xterminationp

* first stage
xfirstloadp VDDA FIRSTN VSSA sky130_fd_pr__res_high_po w=2.85 l=6  $ 830 ohm, most of the small-signal gain
xfirstloadn VDDA FIRSTP VSSA sky130_fd_pr__res_high_po w=2.85 l=6  $ matches xfirstloadp
xfirstp FIRSTN INP FIRSTTAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ 10 uA/um, about 50 fF at the pins
xfirstn FIRSTP INN FIRSTTAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xfirstp
xfirsttail FIRSTTAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123  $ 0.8 mA at 8 uA/um

* limiting stage, dc coupled
xloadp VDDA BUFN VSSA sky130_fd_pr__res_high_po w=2.85 l=3  $ 460 ohm, limits at the full 1.6 mA
xloadn VDDA BUFP VSSA sky130_fd_pr__res_high_po w=2.85 l=3  $ matches xloadp
xinp BUFN FIRSTP TAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ 20 uA/um, light on the first stage
xinn BUFP FIRSTN TAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xinp
xtail TAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=206 ps=226  $ 1.6 mA at 8 uA/um

* coupling to the rf port
xcrp BUFP RFP sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, four times the rf gates
xcrn BUFN RFN sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ matches xcrp
xrrp RFP VRFCM VSSA sky130_fd_pr__res_high_po w=0.69 l=10  $ 5 kohm, corner near 60 MHz
xrrn RFN VRFCM VSSA sky130_fd_pr__res_high_po w=0.69 l=10  $ matches xrrp

* precharge across the bias resistors
xpib INP PRE VICM VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, the pins see its junction
xpin INN PRE VICM VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xpib
xprp RFP PRE VRFCM VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shorts r_rf during the precharge
xprn RFN PRE VRFCM VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xprp
.ends input_buffer
