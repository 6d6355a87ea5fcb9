.subckt bias_inv VDDA VSSA A Y wn=0.42 wp=0.84
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum length
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 0.18 keeps the off leakage low at 105 c
.ends bias_inv

.subckt bias_nand VDDA VSSA A B Y wn=0.84 wp=0.84
xna Y A MID VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ stacked pair
xnb MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ stacked pair
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pull-up
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pull-up
.ends bias_nand
