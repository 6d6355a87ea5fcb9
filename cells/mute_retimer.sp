.subckt mute_retimer VDDA VSSA GP GN EN MUTE MUTE_RETIMED NB

* comparator on the output buffer's gain-stage gates, a scaled copy of the gain pair
xpairp X GP T VSSA sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ 44 ua/um like the gain pair, so 0.34 vpp a side switches it
xpairn Y GN T VSSA sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ matches xpairp
xtail T NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=19 l=0.5 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16  $ 150 ua at 8 ua/um, slews y in about 60 ps
xloadx X X VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ mirror diode
xloady Y X VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 0.8 of the diode, y rests low without input
xclamp Y EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds y high while disabled, no crowbar in the clock

* y is the clock, rising as gp rises, where outp goes high; clockb only closes the gates' other halves
xclockn CLOCKB Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ small load on y
xclockp CLOCKB Y VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice xclockn

* release request
xrequestn REQUEST MUTE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the output nand
xrequestp REQUEST MUTE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 0.18 keeps the leakage low at 105 c

* master, open while y is low; mute forces its output high
xgate1n REQUEST CLOCKB M VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transmission gate
xgate1p REQUEST Y M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transmission gate
xnanda MB M NANDMID VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xnandb NANDMID REQUEST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xnandpa MB M VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xnandpb MB REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xkeep1n MK MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xkeep1p MK MB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xgate2n MK Y M VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while y is high
xgate2p MK CLOCKB M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while y is high

* slave, open while y is high; its n half alone passes the release, so it starts low on y
xgate3n MB Y S VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ on the release path
xgate3p MB CLOCKB S VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ passes the mute edge
xpreset S REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ mute sets s, so a stale slave cannot release
xreleasen RELEASED S VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ slave output
xreleasep RELEASED S VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ rises on the release path
xkeep2n SK RELEASED VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xkeep2p SK RELEASED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xgate4n SK CLOCKB S VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while y is low
xgate4p SK Y S VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while y is low

* output nand drives the output buffer's mute devices, about 60 ff; mute rising mutes at once
xdrivena MUTE_RETIMED RELEASED DRIVEMID VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ stacked pair, falls in under 100 ps at ss
xdrivenb DRIVEMID REQUEST VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ stacked pair
xdrivepa MUTE_RETIMED RELEASED VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pull-up
xdrivepb MUTE_RETIMED REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pull-up
.ends mute_retimer
