.subckt output_buffer VDDA VSSA DIVP DIVN OUTP OUTN MUTE NB

* pre-stage, light on div
xprloadp VDDA PREN VSSA sky130_fd_pr__res_high_po w=0.69 l=2.5  $ 1.7 kohm
xprloadn VDDA PREP VSSA sky130_fd_pr__res_high_po w=0.69 l=2.5  $ matches xprloadp
xprp PREN DIVP PRETAIL VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ under 15 fF on div
xprn PREP DIVN PRETAIL VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ matches xprp
xprtail PRETAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ 0.32 mA

* mute inverter
xmip MUTEB MUTE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives two switch gates
xmin MUTEB MUTE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives two switch gates

* cml stage
xloadp VDDA OUTP VSSA sky130_fd_pr__res_high_po w=2.85 l=3.5  $ 540 ohm, about 0.95 V a side
xloadn VDDA OUTN VSSA sky130_fd_pr__res_high_po w=2.85 l=3.5  $ matches xloadp
xop OUTN PREP SW VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ switched by the pre-stage
xon OUTP PREN SW VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ matches xop
xrun SW MUTEB TAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ low drop when running
xmute OUTN MUTE TAIL VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  $ holds outp high while muted
xtail TAIL NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=225 l=0.5 nf=25 ad=32.6 as=34.8 pd=230 ps=252  $ 1.8 mA at 8 uA/um
.ends output_buffer
