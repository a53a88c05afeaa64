.subckt amavref_pair S G1 G2 D1 D2 BODY

* SIDE ONE
XM1A D1 G1 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 17 at 0.25 uA (gm/ID table, pfet_01v8_lvt L=4 and L=8, tt), 576 um2 a side for 0.64 mV sigma
XM1B D1 G1 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM1C D1 G1 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM1D D1 G1 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SIDE TWO
XM2A D2 G2 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2B D2 G2 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2C D2 G2 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2D D2 G2 S BODY sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends amavref_pair
