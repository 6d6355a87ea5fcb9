.subckt mute_retimer VDDA VSSA GP GN EN MUTE MUTE_RETIMED NB

* comparator on the output buffer's gain-stage gates, a scaled copy of the gain pair;
* compared falls as gp rises, where outp goes high
xpairx X GN T VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 44 ua/um like the gain pair, so 0.34 vpp a side switches it
xpairc COMPARED GP T VSSA sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ matches xpairx
xtail T NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16  $ 200 ua at 8 ua/um
xloadx X X VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode
xloadc COMPARED X VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 0.9 of the diode, compared rests low without input
xclamp COMPARED EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds compared high while disabled, no crowbar in the clock

* clock, rising as gp rises
xclockn CLOCK COMPARED VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on compared
xclockp CLOCK COMPARED VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ rises on the release path
xclockbn CLOCKB CLOCK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off the release path
xclockbp CLOCKB CLOCK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ off the release path

* release request and disable
xdisabledn DISABLED EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xdisabledp DISABLED EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.18 keeps the leakage low at 105 c
xrequestn REQUEST MUTE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the output nand, two nands and the preset
xrequestp REQUEST MUTE VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the output nand, two nands and the preset

* first latch, open while the clock is high, so that a request caught near a falling edge
* has half an output period to settle before the master passes it; mute forces it low
xgate0n REQUEST CLOCK L VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transmission gate
xgate0p REQUEST CLOCKB L VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transmission gate
xlatcha LB L LATCHMID VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xlatchb LATCHMID REQUEST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xlatchpa LB L VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xlatchpb LB REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xkeep0n LK LB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xkeep0p LK LB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xlatchqn LQ LB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the master rail to rail
xlatchqp LQ LB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.62 ps=3.62  $ drives the master rail to rail
xgate5n LK CLOCKB L VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is low
xgate5p LK CLOCK L VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is low

* master, open while the clock is low; mute forces its output high
xgate1n LQ CLOCKB M VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ transmission gate, wide for the master's set-up
xgate1p LQ CLOCK M VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ transmission gate, wide for the master's set-up
xnanda MB M NANDMID VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xnandb NANDMID REQUEST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stacked pair
xnandpa MB M VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xnandpb MB REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ parallel pull-up
xkeep1n MK MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xkeep1p MK MB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xgate2n MK CLOCK M VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is high
xgate2p MK CLOCKB M VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is high

* slave, open while the clock is high; its n half passes the release
xgate3n MB CLOCK S VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ on the release path
xgate3p MB CLOCKB S VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ passes the mute edge
xpreset S REQUEST PRESET VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mute sets s while enabled, over the keeper, so a stale slave cannot release
xpreseten PRESET DISABLED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no fight with xreset while disabled
xreset S DISABLED VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ while disabled mute passes straight, so a macro enabled unmuted starts released
xreleasen RELEASED S VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ slave output
xreleasep RELEASED S VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ rises on the release path
xkeep2n SK RELEASED VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper, the preset overrides it
xkeep2p SK RELEASED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
xgate4n SK CLOCKB S VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is low
xgate4p SK CLOCK S VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ closes the keeper while the clock is low

* output nand drives the output buffer's mute devices, about 60 ff; mute rising mutes at once
xdrivena MUTE_RETIMED RELEASED DRIVEMID VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ stacked pair, falls in under 100 ps at ss
xdrivenb DRIVEMID REQUEST VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ stacked pair
xdrivepa MUTE_RETIMED RELEASED VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pull-up
xdrivepb MUTE_RETIMED REQUEST VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parallel pull-up
.ends mute_retimer
