.subckt divider_core VDDA VSSA RFP RFN DIVP DIVN VLOCM NB_MIX NB_FB PRE PREB KICK
xmixer VDDA VSSA RFP RFN LOP LON DIVP DIVN NB_MIX mixer
xfeedback VDDA VSSA DIVP DIVN LOP LON VLOCM NB_FB PRE PREB feedback

* kick
xkick DIVP KICK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak pull on divp, a seed that sets the wake time but that the loop does not need
.ends divider_core
